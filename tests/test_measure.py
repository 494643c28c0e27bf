import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from monotrim import measure, spice
from monotrim.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# cells of the stand-in DAC in units, t1 and b3 light, t9 and b0 heavy, 255 units in all
THERMOMETER = [16.0, 15.5, 16.0, 16.0, 16.0, 16.0, 16.0, 16.0, 16.0, 16.4, 16.0, 16.0, 16.0, 16.0, 16.0]
BINARY = [1.3, 2.0, 4.0, 7.8]
# what 0.02 LSB of rebuild error looks like at full scale
FULL_SCALE_SHIFT = 0.02


def units(code):
    upper, lower = divmod(code, 16)
    return sum(THERMOMETER[:upper]) + sum(BINARY[i] for i in range(4) if lower >> i & 1)


def figure_lines(text):
    return [line for line in text.splitlines() if re.match(r"\s*\w+\s*=", line)]


# endpoint linearity
RAMP = [0, 1, 2, 3, 4, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16]
# The doubled step also stretches the endpoint LSB to 16/15, so it reads 2 * 15/16 - 1 = 0.875 and not 1.
HAND_DNL = [-0.0625] * 4 + [0.875] + [-0.0625] * 10
HAND_INL = [0, -0.0625, -0.125, -0.1875, -0.25, 0.625, 0.5625, 0.5, 0.4375, 0.375, 0.3125, 0.25, 0.1875, 0.125, 0.0625, 0]


@pytest.mark.parametrize("transfer", [RAMP, [40 - 2.5 * value for value in RAMP]], ids=["rising", "falling"])
def test_doubled_step_against_hand_numbers(transfer):
    inl, dnl = measure.endpoint_linearity(transfer)
    assert inl == pytest.approx(HAND_INL, abs=1e-12)
    assert dnl == pytest.approx(HAND_DNL, abs=1e-12)
    assert measure.worst(inl) == pytest.approx((5, 0.625))
    assert measure.worst(dnl, first_code=1) == pytest.approx((5, 0.875))


@pytest.mark.parametrize("transfer, message", [
    ([0, 1], "at least three codes"),
    ([0, math.nan, 2], "non-finite value at code 1"),
    ([3, 4, 3], "zero full scale"),
])
def test_linearity_refusals(transfer, message):
    with pytest.raises(MeasureError, match=message):
        measure.endpoint_linearity(transfer)


@pytest.mark.parametrize("values, pick", [
    ([0.2, 0.9, -0.6, -0.3], (1, 0.9)),
    ([0.2, -0.9, 0.6, 0.3], (1, -0.9)),
], ids=["positive_first", "negative_first"])
def test_worst_in_either_order(values, pick):
    assert measure.worst(values) == pytest.approx(pick)
    with pytest.raises(MeasureError):
        measure.worst([])


# rebuild
def test_isolating_codes():
    assert measure.isolating_codes() == [0, 1, 2, 4, 8, 16, 32, 48, 64, 80, 96, 112, 128, 144, 160,
                                         176, 192, 208, 224, 240, 255]
    assert measure.isolating_codes(3, 2) == [0, 1, 2, 4, 8, 12, 16, 20, 24, 28, 31]


def test_rebuild_from_known_cells():
    offset = 2.0
    thermometer = [16.1, 15.8, 16.3, 16.05, 15.85, 16.2, 15.9, 16.0, 16.25, 15.7, 16.1, 16.15, 15.95, 15.8, 16.1]
    binary = [0.97, 2.05, 3.9, 8.1]
    levels = {0: offset, 255: offset + sum(thermometer) + sum(binary)}
    levels.update({2 ** i: offset + weight for i, weight in enumerate(binary)})
    levels.update({16 * m: offset + sum(thermometer[:m]) for m in range(1, 16)})

    transfer = measure.rebuild(levels)
    assert transfer.shape == (256,)
    assert transfer[0x00] == pytest.approx(2.0, abs=1e-12)
    # t0 to t4 with b3 and b1
    assert transfer[0x5A] == pytest.approx(2.0 + 80.1 + 8.1 + 2.05, abs=1e-12)
    # every t with b2, b1 and b0
    assert transfer[0xF7] == pytest.approx(2.0 + 240.25 + 3.9 + 2.05 + 0.97, abs=1e-12)


def nominal_levels(decoder):
    weight = {f"t{j}": 16.0 for j in range(15)} | {f"b{i}": 2.0 ** i for i in range(4)}
    return {code: sum(weight[line] for line in decoder(code)) for code in measure.isolating_codes()}


def swapped(code):
    return [{"b3": "t7", "t7": "b3"}.get(line, line) for line in measure.lines(code)]


def dropped(code):
    return [line for line in measure.lines(code) if code < 240 or line.startswith("t")]


def test_nominal_decoder_rebuilds_a_straight_line():
    levels = nominal_levels(measure.lines)
    assert measure.rebuild(levels) == pytest.approx(np.arange(256), abs=1e-12)
    assert measure.rebuild_error(levels) == pytest.approx(0, abs=1e-12)


def test_swapped_lines_lose_monotonicity_and_pass_at_full_scale():
    levels = nominal_levels(swapped)
    _, dnl = measure.endpoint_linearity(measure.rebuild(levels))
    assert dnl.min() < -1
    # code 15 rebuilds as 7 + 16 units, code 16 as 16
    assert dnl[16 - 1] == pytest.approx(-8)
    assert measure.rebuild_error(levels) == pytest.approx(0, abs=1e-12)


def test_binary_lines_dropped_at_the_top_fail_the_rebuild_check():
    levels = nominal_levels(dropped)
    assert {code: level for code, level in levels.items() if code != 255} == \
        {code: float(code) for code in measure.isolating_codes()[:-1]}
    assert measure.rebuild(levels) == pytest.approx(np.arange(256), abs=1e-12)
    with pytest.raises(MeasureError, match=r"-15 LSB off the rebuilt full scale, beyond the bound of 0.04 LSB"):
        measure.rebuild_error(levels)


def test_rebuild_bound_by_hand():
    # L(240), four binary levels, 4 L(0) and the measured L(255)
    assert measure.rebuild_bound() == pytest.approx(10 * 0.004)
    assert measure.rebuild_bound(0.01) == pytest.approx(10 * 0.01)
    # L(28), two binary levels, 2 L(0) and the measured L(31)
    assert measure.rebuild_bound(0.004, 3, 2) == pytest.approx(6 * 0.004)
    with pytest.raises(MeasureError, match="level error"):
        measure.rebuild_bound(0)


@pytest.mark.parametrize("shift, inside", [(0.039, True), (-0.039, True), (0.041, False), (-0.041, False)])
def test_rebuild_check_at_its_bound(shift, inside):
    # a falling transfer of 4 mV a code, with the measured full scale moved by shift LSB
    levels = {code: 1.0 - 0.004 * code for code in measure.isolating_codes()}
    levels[255] = 1.0 - 0.004 * (255 + shift)
    if inside:
        assert measure.rebuild_error(levels) == pytest.approx(shift, abs=1e-9)
    else:
        with pytest.raises(MeasureError, match="rebuild check failed"):
            measure.rebuild_error(levels)


@pytest.mark.parametrize("change, message", [
    (lambda levels: levels.pop(48), "no level for code 48"),
    (lambda levels: levels.update({3: 3.0}), "level for code 3, which is not an isolating code"),
    (lambda levels: levels.update({128: math.inf}), "level of code 128 is inf"),
], ids=["missing", "extra", "non_finite"])
def test_rebuild_refuses_bad_levels(change, message):
    levels = nominal_levels(measure.lines)
    change(levels)
    with pytest.raises(MeasureError, match=message):
        measure.rebuild(levels)


# code files
def test_codes_written_and_read_back(tmp_path):
    path = tmp_path / "codes.txt"
    measure.write_codes(path, [0, 5, 255, 3], 2e-7, "a test")
    text = path.read_text().splitlines()
    assert text[0] == "* Generated by a test, do not edit"
    assert "2e-07 0s 0s 0s 0s 0s 1s 0s 1s" in text
    times, codes = measure.read_codes(path)
    assert times == pytest.approx([0, 2e-7, 4e-7, 6e-7], rel=1e-12)
    assert codes == [0, 5, 255, 3]
    assert measure.sample_times(times) == pytest.approx([2.5e-7, 4.5e-7, 6.5e-7, 8.5e-7], rel=1e-12)


def test_codes_command(capsys):
    assert measure.main(["codes", "static", "--slot", "1e-7"]) == 0
    text = capsys.readouterr().out
    assert text.splitlines()[0] == "* Generated by python -m monotrim.measure codes static --slot 1e-07, do not edit"
    assert "2e-07 0s 0s 0s 0s 0s 0s 1s 0s" in text.splitlines()

    assert measure.main(["codes", "staircase", "--slot", "1e-7"]) == 0
    staircase = capsys.readouterr().out
    assert len([line for line in staircase.splitlines() if not line.startswith("*")]) == 256
    assert staircase.splitlines()[-1] == "2.55e-05 1s 1s 1s 1s 1s 1s 1s 1s"

    assert measure.main(["codes", "static", "--slot", "1.5e-7"]) == 1
    assert "whole number" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["static", "staircase"])
def test_committed_code_files_equal_a_fresh_write(name, capsys):
    committed = (ROOT / "benches" / f"{name}_codes.txt").read_text()
    command = committed.splitlines()[0].removeprefix("* Generated by ").removesuffix(", do not edit")
    assert command.startswith(f"python -m monotrim.measure codes {name} ")
    assert measure.main(command.split()[3:]) == 0
    assert capsys.readouterr().out == committed


@pytest.mark.parametrize("rows, message", [
    (["0 0s 0s 0s 0s 0s 0s 0s 0s", "1e-07 0s 0s 0s 0s 0s 0s 0s 1s", "2e-07x 0s 0s 0s 0s 0s 0s 1s 0s"], "garbled line"),
    (["0 0s 0s 0s 0s 0s 0s 0s 0s", "2e-07 0s 0s 0s 0s 0s 0s 0s 1s", "1e-07 0s 0s 0s 0s 0s 0s 1s 0s"], "does not rise"),
    (["0 0s 0s 0s 0s 0s 0s 0s 0s", "1e-07 0s 0s 0s 0s 0s 0s 0s 1s", "2.5e-07 0s 0s 0s 0s 0s 0s 1s 0s"], "off the slot grid"),
    (["1e-07 0s 0s 0s 0s 0s 0s 0s 0s", "2e-07 0s 0s 0s 0s 0s 0s 0s 1s"], "off the slot grid"),
    (["0 0s 0s 0s 0s 0s 0s 0s 0s", "1.5e-07 0s 0s 0s 0s 0s 0s 0s 1s"], "whole number"),
    (["0 0s 0s 0s 0s 0s 0s 0s 0s", "1e-07 0s 0s 0s 0s 0s 0s 0s 2s"], "'2s' is neither 0s nor 1s"),
    (["0 0s 0s 0s 0s 0s 0s 0s 0s", "1e-07 0s 0s 0s 0s 0s 0s 1s"], "7 bits, expected 8"),
    (["0 0s 0s 0s 0s 0s 0s 0s 0s"], "at least two"),
], ids=["garbled", "falling", "off_grid", "late_start", "slot", "bad_bit", "short", "one_code"])
def test_bad_code_files(tmp_path, rows, message):
    path = tmp_path / "codes.txt"
    path.write_text("* a hand-made file\n" + "\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match=message):
        measure.read_codes(path)


def test_sample_between_timepoints():
    assert measure.sample([0, 1, 2], [0, 10, 30], [0.5, 1.5, 2]) == pytest.approx([5, 20, 30])
    assert measure.sample([0, 1, 2], [0, 10, 30], [2 + 1e-12]) == pytest.approx([30])
    with pytest.raises(MeasureError, match="outside the trace"):
        measure.sample([0, 1, 2], [0, 10, 30], [2.1])


# post script on a stand-in run
def pwl(points):
    return "pwl(\n" + "\n".join(f"+ {time:.12g} {value:.12g}" for time, value in points) + ")"


def held(levels, slot=1e-7):
    """Hold level k flat from 30 ns before to 30 ns after its sample time, (k + 1) slot + 50 ns."""
    points = [(0.0, levels[0])]
    for k, level in enumerate(levels):
        middle = (k + 1) * slot + 50e-9
        points += [(middle - 30e-9, level), (middle + 30e-9, level)]
    return pwl(points)


def stand_in(codes, name, shift=0.0):
    weights = [units(code) + (shift if code == 255 else 0) for code in codes]
    stop = (len(codes) + 2) * 1e-7
    return "\n".join([
        "* measure stand-in, one flat level a code",
        f"voutp outp 0 {held([3.0 - 0.5e-3 * weight for weight in weights])}",
        f"voutn outn 0 {held([2.8725 + 0.5e-3 * weight for weight in weights])}",
        "vdd vdd 0 dc 3.3",
        f"iload vdd 0 {held([1.2e-3 + 0.1e-6 * weight for weight in weights])}",
        ".control",
        f"tran 1n {stop:.12g}",
        f"write {name}.raw v(outp) v(outn) i(vdd)",
        f"write {name}_no_supply.raw v(outp) v(outn)",
        ".endc",
        ".end",
        "",
    ])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("measure")
    static = list(reversed(measure.isolating_codes()))
    schedules = {"static": (static, FULL_SCALE_SHIFT), "staircase": (list(range(256)), 0.0)}
    for name, (codes, shift) in schedules.items():
        measure.write_codes(folder / f"{name}_codes.txt", codes, 1e-7, "test_measure.py")
        (folder / f"{name}.cir").write_text(stand_in(codes, name, shift))
        subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, check=True, capture_output=True, timeout=60)
    measure.write_codes(folder / "short_codes.txt", [code for code in static if code != 16], 1e-7, "test_measure.py")
    measure.write_codes(folder / "repeated_codes.txt", static + [16], 1e-7, "test_measure.py")
    return folder


def test_static_figures(runs, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(runs))
    assert measure.main(["static", "--raw", "static.raw", "--codes", str(runs / "static_codes.txt")]) == 0
    figures = spice.parse_values(capsys.readouterr().out, ["inl_raw_lsb", "idd_ma", "rebuild_error_lsb"])
    # Code 158 (t0 to t8, b1 to b3) is 157.3 units, 0.7 under a line of 1 unit a code. The measured
    # full scale of 255.02 units is the endpoint, so the LSB is 255.02 / 255 units.
    lsb = (255 + FULL_SCALE_SHIFT) / 255
    assert figures["inl_raw_lsb"] == pytest.approx(158 - 157.3 / lsb, abs=1e-5)
    # 1.2 mA and 0.1 uA a unit at the 255 rebuilt units of code 255
    assert figures["idd_ma"] == pytest.approx(1.2255, abs=1e-6)
    assert figures["rebuild_error_lsb"] == pytest.approx(FULL_SCALE_SHIFT, abs=1e-5)


def test_staircase_figures(runs, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(runs))
    assert measure.main(["staircase", "--raw", "staircase.raw", "--codes", str(runs / "staircase_codes.txt")]) == 0
    figures = spice.parse_values(capsys.readouterr().out, ["inl_lsb", "dnl_lsb"])
    assert figures["inl_lsb"] == pytest.approx(0.7, abs=1e-5)
    # code 31 reads 31.1 units and code 32, where t1 comes on, 31.5
    assert figures["dnl_lsb"] == pytest.approx(0.6, abs=1e-5)


def test_rebuilt_transfer_matches_the_staircase_at_every_code(runs, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(runs))
    output, _ = measure.bench_levels("static.raw", runs / "static_codes.txt")
    rebuilt = measure.endpoint_linearity(measure.rebuild(output))
    measured = measure.endpoint_linearity(measure.staircase_transfer("staircase.raw", runs / "staircase_codes.txt"))
    for rebuilt_values, measured_values in zip(rebuilt, measured):
        assert rebuilt_values == pytest.approx(measured_values, abs=1e-6)


def test_static_command_as_signoff_runs_it(runs):
    environment = dict(os.environ, SIGNOFF_DIR=str(runs))
    command = [sys.executable, "-m", "monotrim.measure", "static", "--raw", "static.raw",
               "--codes", str(runs / "static_codes.txt")]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    assert len(figure_lines(done.stdout)) == 3

    done = subprocess.run(command[:-3] + ["nowhere.raw", "--codes", str(runs / "static_codes.txt")],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert done.stderr.startswith("measure: raw file not found")
    assert figure_lines(done.stdout) == []


@pytest.mark.parametrize("arguments, message", [
    (["static", "--raw", "static.raw", "--codes", "static_codes.txt"], "SIGNOFF_DIR is not set"),
    (["static", "--raw", "nowhere.raw", "--codes", "static_codes.txt"], "raw file not found"),
    (["static", "--raw", "garbled.raw", "--codes", "static_codes.txt"], "not an ngspice raw file"),
    (["static", "--raw", "static_no_supply.raw", "--codes", "static_codes.txt"], r"trace i\(vdd\) not in"),
    (["static", "--raw", "static.raw", "--codes", "short_codes.txt"], "no level for code 16"),
    (["static", "--raw", "static.raw", "--codes", "repeated_codes.txt"], "code 16 more than once"),
    (["static", "--raw", "static.raw", "--codes", "static_codes.txt", "--level-error", "0.001"], "rebuild check failed"),
    (["staircase", "--raw", "staircase.raw", "--codes", "static_codes.txt"], "leaves out code 3"),
], ids=["no_signoff_dir", "missing_raw", "garbled_raw", "no_supply", "missing_code", "repeated_code", "past_bound", "short_staircase"])
def test_post_script_refusals(runs, cases, monkeypatch, capsys, arguments, message):
    (runs / "garbled.raw").write_bytes((cases / "garbled.raw").read_bytes())
    monkeypatch.chdir(runs)
    if message.startswith("SIGNOFF_DIR"):
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(runs))
    assert measure.main(arguments) == 1
    output = capsys.readouterr()
    assert re.search(message, output.err)
    assert output.err.startswith("measure: ")
    assert figure_lines(output.out) == []
