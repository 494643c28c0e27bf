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


# levels against a reference
def falling_levels(step=0.004):
    return {code: 1.0 - step * code for code in measure.isolating_codes()}


@pytest.mark.parametrize("offset, inside", [(0.0039, True), (0.0041, False)])
def test_level_error_just_inside_and_past_its_bound(offset, inside):
    # 4 mV a code, so one code moved by offset LSB reads offset LSB and the rest 0
    reference = falling_levels()
    levels = dict(reference)
    levels[96] += offset * 0.004
    errors = measure.level_errors(levels, reference)
    assert errors[96] == pytest.approx(offset, rel=1e-6)
    assert max(error for code, error in errors.items() if code != 96) == pytest.approx(0, abs=1e-12)
    assert (max(errors.values()) <= measure.LEVEL_ERROR_LSB) == inside


@pytest.mark.parametrize("first, second", [(0.001, 0.003), (0.003, 0.001)], ids=["larger_last", "larger_first"])
def test_level_error_worst_in_either_order(first, second):
    reference = falling_levels()
    levels = dict(reference)
    levels[4] -= first * 0.004
    levels[240] += second * 0.004
    errors = measure.level_errors(levels, reference)
    worst = max(errors, key=errors.get)
    assert worst == (240 if second > first else 4)
    assert errors[worst] == pytest.approx(max(first, second), rel=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda levels, reference: levels.pop(112), "no level for code 112"),
    (lambda levels, reference: reference.pop(255), "no level for code 255"),
    (lambda levels, reference: levels.update({16: "1.2.3"}), "level of code 16 is not a number"),
    (lambda levels, reference: reference.update({255: reference[0]}), "give no LSB"),
], ids=["missing_level", "missing_reference", "garbled", "flat_reference"])
def test_level_error_refuses_bad_levels(change, message):
    reference = falling_levels()
    levels = dict(reference)
    change(levels, reference)
    with pytest.raises(MeasureError, match=message):
        measure.level_errors(levels, reference)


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


@pytest.mark.parametrize("name", ["static", "staircase", "dynamic"])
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
    (["0 0s 0s 0s 0s 0s 0s 0s 0s", "1.00001e-07 0s 0s 0s 0s 0s 0s 0s 1s"], "whole number"),
    (["0 0s 0s 0s 0s 0s 0s 0s 0s", "1.000000002e-07 0s 0s 0s 0s 0s 0s 0s 1s"], "whole number"),
    (["0 0s 0s 0s 0s 0s 0s 0s 0s", "1e-07 0s 0s 0s 0s 0s 0s 0s 2s"], "'2s' is neither 0s nor 1s"),
    (["0 0s 0s 0s 0s 0s 0s 0s 0s", "1e-07 0s 0s 0s 0s 0s 0s 1s"], "7 bits, expected 8"),
    (["0 0s 0s 0s 0s 0s 0s 0s 0s"], "at least two"),
], ids=["garbled", "falling", "off_grid", "late_start", "slot", "slot_1ps_off", "slot_past_tolerance", "bad_bit",
        "short", "one_code"])
def test_bad_code_files(tmp_path, rows, message):
    path = tmp_path / "codes.txt"
    path.write_text("* a hand-made file\n" + "\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match=message):
        measure.read_codes(path)


def test_slot_inside_its_tolerance_is_read(tmp_path):
    # half the grid tolerance off
    path = tmp_path / "codes.txt"
    path.write_text("0 0s 0s 0s 0s 0s 0s 0s 0s\n1.00000000005e-07 0s 0s 0s 0s 0s 0s 0s 1s\n")
    _, codes = measure.read_codes(path)
    assert codes == [0, 1]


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
def runs(tmp_path_factory, ngspice_batch):
    folder = tmp_path_factory.mktemp("measure")
    static = list(reversed(measure.isolating_codes()))
    schedules = {"static": (static, FULL_SCALE_SHIFT), "staircase": (list(range(256)), 0.0)}
    for name, (codes, shift) in schedules.items():
        measure.write_codes(folder / f"{name}_codes.txt", codes, 1e-7, "test_measure.py")
        (folder / f"{name}.cir").write_text(stand_in(codes, name, shift))
        ngspice_batch(folder / f"{name}.cir")
    measure.write_codes(folder / "short_codes.txt", [code for code in static if code != 16], 1e-7, "test_measure.py")
    measure.write_codes(folder / "repeated_codes.txt", static + [16], 1e-7, "test_measure.py")
    return folder


def test_static_figures(runs, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(runs))
    assert measure.main(["static", "--raw", "static.raw", "--codes", str(runs / "static_codes.txt")]) == 0
    figures = spice.parse_values(capsys.readouterr().out, ["inl_raw_lsb", "inl_mid_lsb", "idd_ma", "rebuild_error_lsb"])
    # Code 158 (t0 to t8, b1 to b3) is 157.3 units, 0.7 under a line of 1 unit a code. The measured
    # full scale of 255.02 units is the endpoint, so the LSB is 255.02 / 255 units.
    lsb = (255 + FULL_SCALE_SHIFT) / 255
    assert figures["inl_raw_lsb"] == pytest.approx(158 - 157.3 / lsb, abs=1e-5)
    # code 128 (t0 to t7) is 127.5 units, light by the half unit that t1 lacks
    assert figures["inl_mid_lsb"] == pytest.approx(127.5 / lsb - 128, abs=1e-5)
    assert figures["inl_mid_lsb"] < -0.5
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
    assert len(figure_lines(done.stdout)) == 4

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


# output resistance
ROUT_CELLS = list(measure.rout_cells())
SWING = 0.51


def weight(cell):
    return 16 if cell[0] in "tr" else 2 ** int(cell[1:])


def ends(cell, rout_mohm, unit=4.005e-6):
    """Currents at VDD and at the bottom of the swing of a cell with this figure, by the plan's definition."""
    current = weight(cell) * unit
    change = current * SWING / (rout_mohm * 1e6 * 4e-6)
    return current + change / 2, current - change / 2


def healthy(**changes):
    """Every cell's currents for figures of 9200 MOhm on the MSB and reference cells, fewer on the binary cells."""
    figures = {cell: 9200.0 for cell in ROUT_CELLS}
    figures.update(b0=6800.0, b1=8300.0, b2=8900.0, b3=9190.0)
    currents = {cell: ends(cell, value) for cell, value in figures.items()}
    currents.update(changes)
    return currents


def rout_stand_in(currents, stops=None, traces=None):
    """A deck whose DC sweeps write one raw file a cell, each output drawing current linear in its drop."""
    lines = ["* rout stand-in", ".param low=0 slope=0", "vdd vdd 0 3.3", "voutp vdd outp 0.255", "vref vdd ref 0.255",
             f"bp outp 0 I = {{low}} + {{slope}} * (v(outp) - {3.3 - SWING})",
             f"br ref 0 I = {{low}} + {{slope}} * (v(ref) - {3.3 - SWING})", ".control"]
    for cell, (high, low) in currents.items():
        stop = (stops or {}).get(cell, SWING)
        written = (traces or {}).get(cell, "i(voutp) i(vref)")
        lines += [f"alterparam low = {low:.15g}", f"alterparam slope = {(high - low) / SWING:.15g}", "reset",
                  f"dc {'vref' if cell == 'ref' else 'voutp'} 0 {stop:.12g} {stop / 2:.12g}",
                  f"write rout_{cell}.raw {written}"]
    return "\n".join(lines + [".endc", ".end", ""])


# a weight-8 cell at 4.01 uA a unit, falling by 1.6 nA over the swing
HAND_B3 = (32.0808e-6, 32.0792e-6)
# a dead cell carrying 0.5 pA, falling by 0.051 pA over the swing (design review D1)
DEAD = (0.5255e-12, 0.4745e-12)
ROUT_SCENARIOS = {
    "healthy": (healthy(b3=HAND_B3), None, None),
    "low_first": (healthy(t0=ends("t0", 500.0)), None, None),
    "low_last": (healthy(ref=ends("ref", 500.0)), None, None),
    "dead": (healthy(t3=DEAD), None, None),
    "rising": (healthy(t5=(64.08e-6, 64.0801e-6)), None, None),
    "half_sweep": (healthy(), {"t9": SWING / 2}, None),
    "past_sweep": (healthy(), {"t9": SWING + 2e-9}, None),
    "inside_sweep": (healthy(), {"t9": SWING + 0.5e-9}, None),
    "no_reference_trace": (healthy(), None, {"ref": "i(voutp)"}),
    "missing_cell": ({cell: pair for cell, pair in healthy().items() if cell != "b2"}, None, None),
}


@pytest.fixture(scope="module")
def rout_runs(tmp_path_factory, cases, ngspice_batch):
    folders = {}
    for name, (currents, stops, traces) in ROUT_SCENARIOS.items():
        folder = tmp_path_factory.mktemp(f"rout_{name}")
        (folder / "rout.cir").write_text(rout_stand_in(currents, stops, traces))
        ngspice_batch(folder / "rout.cir")
        folders[name] = folder

    # healthy run with one cell's raw file garbled
    folder = tmp_path_factory.mktemp("rout_garbled_cell")
    for raw in folders["healthy"].glob("*.raw"):
        (folder / raw.name).write_bytes(raw.read_bytes())
    (folder / "rout_b2.raw").write_bytes((cases / "garbled.raw").read_bytes())
    folders["garbled_cell"] = folder
    return folders


def rout_of(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return measure.rout_figures("rout")


def test_weight_8_cell_by_hand(rout_runs, monkeypatch):
    # V_A = 32.08 uA x 0.51 V / 1.6 nA = 10,225.5 V, and over the 4 uA unit 2556.375 MOhm
    assert measure.unit_rout_mohm(*HAND_B3) == pytest.approx(2556.375, rel=1e-9)
    figures, _ = rout_of(rout_runs["healthy"], monkeypatch)
    assert figures["rout_b3_mohm"] == pytest.approx(2556.375, rel=1e-9)
    assert figures["rout_b0_mohm"] == pytest.approx(6800, rel=1e-9)
    assert figures["rout_t7_mohm"] == pytest.approx(9200, rel=1e-9)


def test_dead_cell_reads_under_the_limit(rout_runs, monkeypatch):
    # design review D1: V_A = 0.5 pA x 0.51 V / 0.051 pA = 5 V, 1.25 MOhm over the unit. The weight in
    # place of the current would read 16 x 0.51 V / 0.051 pA = 1.6e8 MOhm.
    assert measure.unit_rout_mohm(*DEAD) == pytest.approx(1.25, rel=1e-12)
    figures, cell = rout_of(rout_runs["dead"], monkeypatch)
    assert figures["rout_t3_mohm"] == pytest.approx(1.25, rel=1e-6)
    assert (cell, figures["rout_unit_mohm"]) == ("t3", pytest.approx(1.25, rel=1e-6))
    assert figures["rout_unit_mohm"] < 82


@pytest.mark.parametrize("scenario, cell", [("low_first", "t0"), ("low_last", "ref"), ("healthy", "b3")])
def test_lowest_cell_in_either_order(rout_runs, monkeypatch, scenario, cell):
    figures, lowest = rout_of(rout_runs[scenario], monkeypatch)
    assert lowest == cell
    assert figures["rout_unit_mohm"] == figures[f"rout_{cell}_mohm"] == min(figures.values())
    assert len(figures) == 21


@pytest.mark.parametrize("figures, pick", [
    ({"t0": 500.0, "b0": 6800.0, "ref": 9200.0}, ("t0", 500.0)),
    ({"ref": 9200.0, "b0": 6800.0, "t0": 500.0}, ("t0", 500.0)),
    ({"t0": 9200.0, "b0": 6800.0, "ref": 500.0}, ("ref", 500.0)),
], ids=["least_first", "least_last", "least_on_reference"])
def test_lowest_in_either_order(figures, pick):
    assert measure.lowest(figures) == pick


@pytest.mark.parametrize("high, low, message", [
    (1e-6, 0.0, "current at the bottom of the swing is 0 A"),
    (0.0, -1e-6, "current at VDD is 0 A"),
    (math.nan, 1e-6, "current at VDD is nan"),
    (1e-6, math.inf, "current at the bottom of the swing is inf"),
    (1e-6, 1e-6, "changes by 0 A"),
    (1e-6, 1e-6 + 1e-15, "changes by -1e-15 A"),
], ids=["no_current", "negative_current", "nan", "inf", "no_change", "rising"])
def test_rout_refusals(high, low, message):
    with pytest.raises(MeasureError, match=message):
        measure.unit_rout_mohm(high, low)


def test_rout_just_inside_its_limits():
    # the least current and the least fall that still give a figure
    assert measure.unit_rout_mohm(2e-18, 1e-18) == pytest.approx(1.5e-18 * 0.51 / 1e-18 / 4e-6 / 1e6)
    assert measure.unit_rout_mohm(1e-6 + 1e-15, 1e-6) == pytest.approx(1e-6 * 0.51 / 1e-15 / 4e-6 / 1e6, rel=1e-6)


@pytest.mark.parametrize("figures", [{}, {"t0": math.nan, "t1": 9200.0}], ids=["none", "nan"])
def test_lowest_refusals(figures):
    with pytest.raises(MeasureError, match="no finite figures"):
        measure.lowest(figures)


def test_sweep_end_at_its_tolerance(rout_runs, monkeypatch):
    figures, _ = rout_of(rout_runs["inside_sweep"], monkeypatch)
    assert figures["rout_t9_mohm"] == pytest.approx(9200, rel=1e-6)
    with pytest.raises(MeasureError, match="not from 0 to 0.51 V"):
        rout_of(rout_runs["past_sweep"], monkeypatch)


def test_rout_command_as_signoff_runs_it(rout_runs):
    environment = dict(os.environ, SIGNOFF_DIR=str(rout_runs["dead"]))
    command = [sys.executable, "-m", "monotrim.measure", "rout", "--stem", "rout"]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    figures = spice.parse_values(done.stdout, [f"rout_{cell}_mohm" for cell in ROUT_CELLS] + ["rout_unit_mohm"])
    assert len(figure_lines(done.stdout)) == 21
    assert figures["rout_unit_mohm"] == pytest.approx(1.25, rel=1e-5)
    assert "rout_unit_mohm is the figure of cell t3" in done.stdout


@pytest.mark.parametrize("scenario, message", [
    ("healthy", "SIGNOFF_DIR is not set"),
    ("missing_cell", r"raw file not found: .*rout_b2\.raw"),
    ("garbled_cell", r"not an ngspice raw file: .*rout_b2\.raw"),
    ("no_reference_trace", r"trace i\(vref\) not in .*rout_ref\.raw"),
    ("rising", "cell t5: current changes by -1e-10 A"),
    ("half_sweep", r"rout_t9\.raw sweeps the output drop from 0 V to 0.255 V"),
    ("past_sweep", "not from 0 to 0.51 V"),
])
def test_rout_command_refusals(rout_runs, monkeypatch, capsys, scenario, message):
    if message.startswith("SIGNOFF_DIR"):
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(rout_runs[scenario]))
    assert measure.main(["rout", "--stem", "rout"]) == 1
    output = capsys.readouterr()
    assert re.search(message, output.err)
    assert output.err.startswith("measure: ")
    assert output.out == ""


# trim window
TRIM_SLOT = 2e-7
TRIM_STEP = 0.34e-6
# The stand-in window sits 0.4 uA, 0.1 LSB, above 16 units of 4 uA.
TRIM_CENTRE = 0.4e-6
# deviations from the mean step of the steps into codes 6, 10 and 12, summing to 0
TRIM_DEVIATIONS = {6: 0.25, 10: -0.15, 12: -0.1}
# on the way down, 2 nA over code 3 and 6 nA under code 11
TRIM_REPEAT = {3: 2e-9, 11: -6e-9}


def trim_levels(deviations=TRIM_DEVIATIONS, repeat=TRIM_REPEAT):
    """Cell current of each slot of the trim schedule, codes 0 to 15 and back down to 0."""
    up = [64e-6 + TRIM_CENTRE - 7.5 * TRIM_STEP]
    for code in range(1, 16):
        up.append(up[-1] + TRIM_STEP * (1 + deviations.get(code, 0.0)))
    down = up[14::-1]
    for code, shift in repeat.items():
        down[14 - code] += shift
    return up + down


def trim_rows(codes, slot=TRIM_SLOT, flip=None):
    """Rows of a trim code file, bits highest first and then their complements, one complement flipped in row flip."""
    rows = []
    for index, code in enumerate(codes):
        bits = [code >> bit & 1 for bit in (3, 2, 1, 0)]
        complements = [1 - bit for bit in bits]
        if index == flip:
            complements[0] = 1 - complements[0]
        rows.append(f"{index * slot:.12g} " + " ".join(f"{bit}s" for bit in bits + complements))
    return rows


def write_trim_raw(path, levels, trace="i(voutp)", end=None, slot=TRIM_SLOT):
    """An ASCII raw file with each level flat over its slot, three points a slot, cut at end if given."""
    points = []
    for index, level in enumerate(levels):
        start = index * slot
        points += [(start + (2e-9 if index else 0.0), level), (start + slot / 2, level), (start + slot, level)]
    if end is not None:
        points = [point for point in points if point[0] < end] + [(end, levels[-1])]
    rows = ["Title: trim stand-in", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            "No. Variables: 2", f"No. Points: {len(points)}", "Variables:", "\t0\ttime\ttime", f"\t1\t{trace}\tcurrent",
            "Values:"]
    for index, (time, value) in enumerate(points):
        rows += [f" {index}\t{time:.15e}", f"\t{value:.15e}"]
    path.write_text("\n".join(rows) + "\n")


# the larger repeat difference on the first and on the last code that the way down reaches twice
@pytest.mark.parametrize("repeat", [{0: 2e-9, 14: -6e-9}, {0: -6e-9, 14: 2e-9}], ids=["larger_last", "larger_first"])
def test_trim_window_by_hand(repeat):
    figures, code = measure.trim_window(trim_levels(repeat=repeat), 4e-6, 16)
    assert figures["trim_step_ua"] == pytest.approx(0.34, rel=1e-9)
    # 15 steps of 0.34 uA over 2, in 4 uA units
    assert figures["trim_half_range_lsb"] == pytest.approx(0.6375, rel=1e-9)
    assert figures["trim_centre_lsb"] == pytest.approx(0.1, rel=1e-6)
    assert (code, figures["trim_dnl_step"]) == (6, pytest.approx(0.25, rel=1e-6))
    assert figures["trim_repeat_lsb"] == pytest.approx(6e-9 / 4e-6, rel=1e-4)


@pytest.mark.parametrize("deviations, code, value", [
    ({3: 0.6, 11: -0.3, 14: -0.3}, 3, 0.6),
    ({2: 0.3, 6: 0.3, 13: -0.6}, 13, -0.6),
], ids=["large_positive_first", "large_negative_last"])
def test_worst_trim_step_in_either_order(deviations, code, value):
    figures, picked = measure.trim_window(trim_levels(deviations), 4e-6, 16)
    assert (picked, figures["trim_dnl_step"]) == (code, pytest.approx(value, rel=1e-6))


@pytest.mark.parametrize("deviation, opens", [(-1 + 1e-6, True), (-1.0, False), (-2.0, False)],
                         ids=["barely_open", "flat", "falling"])
def test_trim_window_that_does_not_open(deviation, opens):
    levels = trim_levels({code: deviation for code in range(1, 16)}, {})
    if opens:
        figures, _ = measure.trim_window(levels, 4e-6, 16)
        assert figures["trim_dnl_step"] == pytest.approx(0, abs=1e-6)
    else:
        with pytest.raises(MeasureError, match="does not open"):
            measure.trim_window(levels, 4e-6, 16)


def test_committed_trim_codes():
    times, codes = measure.read_trim_codes(ROOT / "benches" / "trim_codes.txt")
    assert codes == measure.trim_schedule() == [*range(16), *range(14, -1, -1)]
    assert times[1] == pytest.approx(TRIM_SLOT, rel=1e-12)
    assert measure.toggles(codes) == 52 >= measure.TRIM_LEAST_TOGGLES


# 30 code changes, the first nine moving two bits and the rest one, for 39 and for 40 toggles
FEW_TOGGLES = [0, 3] * 5 + [2, 3] * 10 + [2]
ENOUGH_TOGGLES = [0, 3] * 5 + [0, 1] * 10 + [0]


@pytest.fixture(scope="module")
def trim_run(tmp_path_factory, cases):
    folder = tmp_path_factory.mktemp("trim")
    schedule = measure.trim_schedule()
    write_trim_raw(folder / "trim.raw", trim_levels())
    write_trim_raw(folder / "closed.raw", trim_levels({code: -1.0 for code in range(1, 16)}, {}))
    write_trim_raw(folder / "no_trace.raw", trim_levels(), trace="i(voutn)")
    # ends half a nanosecond short of the last slot, after the last sample time
    write_trim_raw(folder / "early.raw", trim_levels(), end=31 * TRIM_SLOT - 0.5e-9)
    (folder / "garbled.raw").write_bytes((cases / "garbled.raw").read_bytes())

    rows = trim_rows(schedule)
    files = {
        "codes": rows,
        "garbled_codes": [*rows[:5], rows[5].replace("0s", "0x", 1), *rows[6:]],
        "flipped_codes": trim_rows(schedule, flip=7),
        "short_codes": trim_rows(schedule[:-1]),
        "few_codes": trim_rows(FEW_TOGGLES),
        "unordered_codes": trim_rows(ENOUGH_TOGGLES),
    }
    for name, rows in files.items():
        (folder / f"{name}.txt").write_text("* trim stand-in\n" + "\n".join(rows) + "\n")
    (folder / "no_unit.json").write_text('{"dac": {}, "derived": {"msb_cell_units": 16}}')
    return folder


def test_trim_command_as_signoff_runs_it(trim_run):
    environment = dict(os.environ, SIGNOFF_DIR=str(trim_run))
    command = [sys.executable, "-m", "monotrim.measure", "trim", "--raw", "trim.raw",
               "--codes", str(trim_run / "codes.txt"), "--design", "design/dac8.json"]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    names = ["trim_step_ua", "trim_half_range_lsb", "trim_centre_lsb", "trim_dnl_step", "trim_repeat_lsb",
             "trim_toggles", "trim_points_per_toggle"]
    figures = spice.parse_values(done.stdout, names)
    assert len(figure_lines(done.stdout)) == 7
    assert "trim_dnl_step is the step into code 6" in done.stdout
    assert figures["trim_half_range_lsb"] == pytest.approx(0.6375, rel=1e-5)
    assert figures["trim_centre_lsb"] == pytest.approx(0.1, rel=1e-5)
    assert figures["trim_dnl_step"] == pytest.approx(0.25, rel=1e-5)
    assert figures["trim_repeat_lsb"] == pytest.approx(0.0015, rel=1e-4)
    assert figures["trim_toggles"] == 52
    # the end point of slot 0, on the first code change, and three points in each of the 30 slots after it
    assert figures["trim_points_per_toggle"] == pytest.approx(91 / 52, rel=1e-5)


@pytest.mark.parametrize("raw, codes, design, message", [
    ("trim.raw", "codes", "design/dac8.json", "SIGNOFF_DIR is not set"),
    ("nowhere.raw", "codes", "design/dac8.json", "raw file not found"),
    ("garbled.raw", "codes", "design/dac8.json", "not an ngspice raw file"),
    ("no_trace.raw", "codes", "design/dac8.json", r"trace i\(voutp\) not in"),
    ("early.raw", "codes", "design/dac8.json", "before the end of the last slot at 6.2e-06 s"),
    ("closed.raw", "codes", "design/dac8.json", "window does not open"),
    ("trim.raw", "garbled_codes", "design/dac8.json", "line 7: bit '0x' is neither"),
    ("trim.raw", "flipped_codes", "design/dac8.json", "at 1.4e-06 s the complements 0000 do not match the bits 0111"),
    ("trim.raw", "short_codes", "design/dac8.json", "holds 30 slots, the trim bench steps 31"),
    ("trim.raw", "few_codes", "design/dac8.json", "gives 39 bit toggles, fewer than the 40"),
    ("trim.raw", "unordered_codes", "design/dac8.json", "holds code 3 in slot 1, where .* put 1"),
    ("trim.raw", "codes", "nowhere.json", "design file not found"),
    ("trim.raw", "codes", "no_unit.json", "no usable dac.unit_current_ua"),
], ids=["no_signoff_dir", "missing_raw", "garbled_raw", "no_trace", "stopped_early", "closed_window",
        "garbled_codes", "flipped_complement", "short_codes", "few_toggles", "unordered_codes", "missing_design",
        "design_without_unit"])
def test_trim_command_refusals(trim_run, monkeypatch, capsys, raw, codes, design, message):
    monkeypatch.chdir(ROOT)
    if message.startswith("SIGNOFF_DIR"):
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(trim_run))
    if not design.startswith("design/"):
        design = str(trim_run / design)
    arguments = ["trim", "--raw", raw, "--codes", str(trim_run / f"{codes}.txt"), "--design", design]
    assert measure.main(arguments) == 1
    output = capsys.readouterr()
    assert re.search(message, output.err)
    assert output.err.startswith("measure: ")
    assert output.out == ""


def test_toggle_counts_of_the_refused_schedules():
    assert (measure.toggles(FEW_TOGGLES), measure.toggles(ENOUGH_TOGGLES)) == (39, 40)
