import math
import re

import numpy as np
import pytest

from monotrim import measure, spice
from monotrim.measure import MeasureError

TAU = 2e-9
STEP_LSB = 255
# 255 LSB settle to 0.5 LSB in tau ln 510
HAND_SETTLING = TAU * math.log(510)


def exponential(step=STEP_LSB, tau=TAU, start=10e-9, end=110e-9, spacing=0.01e-9):
    time = np.arange(0, end + spacing / 2, spacing)
    trace = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    return time, trace, start, end


# settling against an exponential
def test_exponential_settles_at_tau_ln_510():
    time, trace, start, end = exponential()
    assert HAND_SETTLING == pytest.approx(12.47e-9, abs=0.01e-9)
    assert measure.settling_time(time, trace, start, end, 0.5) == pytest.approx(HAND_SETTLING, abs=0.005e-9)


def test_falling_exponential_settles_the_same():
    time, trace, start, end = exponential()
    assert measure.settling_time(time, 3 - trace, start, end, 0.5) == pytest.approx(HAND_SETTLING, abs=0.005e-9)


@pytest.mark.parametrize("departure, settled", [(0.5 + 1e-3, 40e-9), (0.5 - 1e-3, HAND_SETTLING)],
                         ids=["just_outside", "just_inside"])
def test_band_edge(departure, settled):
    # one timepoint 40 ns after the edge sits just outside or just inside the band
    time, trace, start, end = exponential()
    index = int(np.argmin(np.abs(time - (start + 40e-9))))
    trace[index] = trace[-1] - departure
    assert measure.settling_time(time, trace, start, end, 0.5) == pytest.approx(settled, abs=0.02e-9)


@pytest.mark.parametrize("tau, settles", [(7.9e-9, True), (8.1e-9, False)], ids=["inside_half_slot", "past_half_slot"])
def test_settling_in_the_second_half_of_the_slot_gives_no_figure(tau, settles):
    # tau ln 510 is 49.3 ns at 7.9 ns and 50.5 ns at 8.1 ns, against half the 100 ns slot
    time, trace, start, end = exponential(tau=tau)
    if settles:
        assert measure.settling_time(time, trace, start, end, 0.5) == pytest.approx(tau * math.log(510), rel=1e-3)
    else:
        with pytest.raises(MeasureError, match="has not settled"):
            measure.settling_time(time, trace, start, end, 0.5)


def test_step_that_never_settles_gives_no_figure():
    time, trace, start, end = exponential(tau=1e-6)
    with pytest.raises(MeasureError, match="has not settled"):
        measure.settling_time(time, trace, start, end, 0.5)


@pytest.mark.parametrize("step", [0.0, 0.5], ids=["no_step", "step_of_the_band"])
def test_step_inside_its_band_gives_no_figure(step):
    time, trace, start, end = exponential(step=step)
    with pytest.raises(MeasureError, match="no step was seen"):
        measure.settling_time(time, trace, start, end, 0.5)


@pytest.mark.parametrize("band, start, end, message", [
    (0.0, 10e-9, 110e-9, "positive number"),
    (math.nan, 10e-9, 110e-9, "positive number"),
    (0.5, 110e-9, 10e-9, "is empty"),
    (0.5, 10e-9, 120e-9, "outside the trace"),
], ids=["zero_band", "nan_band", "reversed_window", "past_the_trace"])
def test_settling_refusals(band, start, end, message):
    time, trace, _, _ = exponential()
    with pytest.raises(MeasureError, match=message):
        measure.settling_time(time, trace, start, end, band)


# glitch area
def test_triangle_area():
    # 2 V high, 4 ns wide, from a level of 1 V: 4 nVs
    time = np.array([0, 10, 12, 14, 50]) * 1e-9
    trace = np.array([1, 1, 3, 1, 1.0])
    assert measure.net_area(time, trace, 5e-9, 50e-9) == pytest.approx(4e-9, rel=1e-9)
    assert measure.net_area(time, -trace, 5e-9, 50e-9) == pytest.approx(-4e-9, rel=1e-9)


def test_exponential_area_is_step_times_tau():
    time, trace, start, end = exponential(step=4e-3)
    assert measure.net_area(time, trace, start, end) == pytest.approx(-4e-3 * TAU, rel=1e-4)
    assert measure.net_area(time, -trace, start, end) == pytest.approx(4e-3 * TAU, rel=1e-4)


def test_average_of_a_pulse():
    time = np.array([0, 100, 100.001, 110, 110.001, 650]) * 1e-9
    trace = np.array([1.2, 1.2, 2.2, 2.2, 1.2, 1.2])
    assert measure.average(time, trace, 0, 650e-9) == pytest.approx(1.2 + 10 / 650, rel=1e-4)


# dynamic post script on a stand-in run
SLOT = 1e-7
LSB = 4e-3


def stand_in_deck(taus, name="dynamic"):
    """Levels of code times 4 mV on OUTP, each step an exponential with its own tau, and a 1 mA supply pulse."""
    codes = measure.schedule("dynamic")
    edges = [k * SLOT + measure.UPDATE_DELAY for k in range(1, len(codes))]
    stop = len(codes) * SLOT + measure.UPDATE_DELAY
    points, level = [(0.0, 0.0)], 0.0
    for edge, code, tau in zip(edges, codes[1:], taus):
        old, new = level, code * LSB
        points += [(edge + offset, new + (old - new) * math.exp(-offset / tau)) for offset in np.arange(0, 60e-9, 0.02e-9)]
        points.append((edge + 90e-9, new))
        level = new
    points.append((stop, level))
    wave = "\n".join(f"+ {time:.12g} {value:.12g}" for time, value in points)
    return "\n".join([
        "* dynamic stand-in",
        f"voutp outp 0 pwl(\n{wave})",
        "voutn outn 0 0",
        "vdd vdd 0 dc 3.3",
        "iload vdd 0 pwl(0 1.2m 100n 1.2m 100.001n 2.2m 110n 2.2m 110.001n 1.2m)",
        ".control",
        f"tran 1n {stop:.12g} 0 10n",
        f"write {name}.raw v(outp) v(outn) i(vdd)",
        f"write {name}_no_supply.raw v(outp) v(outn)",
        ".endc",
        ".end",
        "",
    ])


def run_stand_in(folder, taus, name, ngspice_batch):
    (folder / f"{name}.cir").write_text(stand_in_deck(taus, name))
    ngspice_batch(folder / f"{name}.cir")


# taus of the steps 0-255, 255-0, 0-127, 127-128, 128-127, with the rising or the falling one slower
ORDERS = {"rise_slower": [3e-9, 2e-9, 1e-9, 1.5e-9, 1e-9], "fall_slower": [2e-9, 3e-9, 1e-9, 1e-9, 1.5e-9]}


@pytest.fixture(scope="module")
def dynamic_runs(tmp_path_factory, ngspice_batch):
    folder = tmp_path_factory.mktemp("dynamic")
    measure.write_codes(folder / "dynamic_codes.txt", measure.schedule("dynamic"), SLOT, "test_settling.py")
    for name, taus in ORDERS.items():
        run_stand_in(folder, taus, name, ngspice_batch)
    return folder


@pytest.mark.parametrize("order", list(ORDERS))
def test_dynamic_figures_take_the_slower_step(dynamic_runs, monkeypatch, capsys, order):
    monkeypatch.setenv("SIGNOFF_DIR", str(dynamic_runs))
    assert measure.main(["dynamic", "--raw", f"{order}.raw", "--codes", str(dynamic_runs / "dynamic_codes.txt")]) == 0
    figures = spice.parse_values(capsys.readouterr().out, ["settle_fs_ns", "settle_mid_ns", "idd_avg_ma",
                                                            "glitch_mid_pvs", "glitch_mid_rise_pvs", "lsb_mv"])
    # 255 LSB in tau ln 510 and 1 LSB in tau ln 2, the slower tau of each pair being 3 and 1.5 ns
    assert figures["settle_fs_ns"] == pytest.approx(3 * math.log(510), abs=0.02)
    assert figures["settle_mid_ns"] == pytest.approx(1.5 * math.log(2), abs=0.02)
    assert figures["lsb_mv"] == pytest.approx(4, rel=1e-6)
    # 1.2 mA with 1 mA more for 10 ns of the 650 ns run
    assert figures["idd_avg_ma"] == pytest.approx(1.2 + 10 / 650, rel=1e-3)
    # 4 mV times the slower tau of 1.5 ns, and the rising step's departure is negative
    assert figures["glitch_mid_pvs"] == pytest.approx(6.0, rel=1e-3)
    slower_rise = order == "rise_slower"
    assert figures["glitch_mid_rise_pvs"] == pytest.approx(-6.0 if slower_rise else -4.0, rel=1e-3)


@pytest.mark.parametrize("arguments, message", [
    (["--raw", "rise_slower.raw", "--codes", "dynamic_codes.txt"], "SIGNOFF_DIR is not set"),
    (["--raw", "nowhere.raw", "--codes", "dynamic_codes.txt"], "raw file not found"),
    (["--raw", "rise_slower_no_supply.raw", "--codes", "dynamic_codes.txt"], r"trace i\(vdd\) not in"),
    (["--raw", "rise_slower.raw", "--codes", "no_mid_codes.txt"], "no step 127 to 128, 128 to 127"),
    (["--raw", "rise_slower.raw", "--codes", "nowhere_codes.txt"], "codes file"),
], ids=["no_signoff_dir", "missing_raw", "no_supply", "no_mid_step", "missing_codes"])
def test_dynamic_refusals(dynamic_runs, monkeypatch, capsys, arguments, message):
    measure.write_codes(dynamic_runs / "no_mid_codes.txt", [0, 255, 0, 127], SLOT, "test_settling.py")
    monkeypatch.chdir(dynamic_runs)
    if message.startswith("SIGNOFF_DIR"):
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(dynamic_runs))
    assert measure.main(["dynamic", *arguments]) == 1
    output = capsys.readouterr()
    assert re.search(message, output.err), output.err
    assert not re.search(r"^\s*\w+\s*=", output.out, re.M)


def test_slow_step_in_a_run_prints_no_figure(dynamic_runs, monkeypatch, capsys, ngspice_batch):
    run_stand_in(dynamic_runs, [3e-9, 2e-9, 1e-9, 100e-9, 1e-9], "slow_mid", ngspice_batch)
    monkeypatch.setenv("SIGNOFF_DIR", str(dynamic_runs))
    assert measure.main(["dynamic", "--raw", "slow_mid.raw", "--codes", str(dynamic_runs / "dynamic_codes.txt")]) == 1
    output = capsys.readouterr()
    assert "has not settled" in output.err
    assert output.out == ""
