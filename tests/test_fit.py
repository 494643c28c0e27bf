import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from monotrim import cli, fit, relations, sizing, spice
from monotrim.fit import FitError, Geometry
from monotrim.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
INPUTS = ROOT / "design" / "sg13_hv_nmos_fit.in.toml"
COMMITTED = ROOT / "design" / "sg13_hv_nmos_fit.json"

GEOMETRIES = [Geometry("large", 10, 10), Geometry("square", 2, 2), Geometry("small", 0.5, 0.5),
              Geometry("short", 10, 0.45), Geometry("narrow", 0.3, 2), Geometry("narrow_long", 0.3, 10)]


@pytest.fixture(scope="module")
def committed():
    return json.loads(COMMITTED.read_text())


def pending_rows():
    return {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")}


# fit on synthetic sigmas
def true_sigmas(a_vt, a_beta, width_nm, length_nm):
    vt = [a_vt / math.sqrt(g.area_um2) for g in GEOMETRIES]
    beta = [relations.beta_mismatch(a_beta, g.w_um, g.l_um, width_nm, length_nm) * 100 for g in GEOMETRIES]
    return vt, beta


def test_fit_returns_exact_coefficients():
    vt, beta = true_sigmas(7, 0.5, 3, 3)
    counts = [1000] * len(GEOMETRIES)
    threshold, _, _ = fit.fit_threshold(GEOMETRIES, vt, counts)
    found, fitted, _ = fit.fit_beta(GEOMETRIES, beta, counts)
    assert threshold["a_vt_mv_um"][0] == pytest.approx(7, rel=1e-9)
    assert found["a_beta_pct_um"][0] == pytest.approx(0.5, rel=1e-9)
    assert found["width_nm"][0] == pytest.approx(3, rel=1e-9)
    assert found["length_nm"][0] == pytest.approx(3, rel=1e-9)
    assert fitted == pytest.approx(beta, rel=1e-9)


def test_fit_of_drawn_samples_within_its_error():
    vt, beta = true_sigmas(7, 0.5, 3, 4)
    generator = np.random.default_rng(5)
    counts = [400] * len(GEOMETRIES)
    drawn_vt = [np.std(generator.normal(0, s, n), ddof=1) for s, n in zip(vt, counts)]
    drawn_beta = [np.std(generator.normal(0, s, n), ddof=1) for s, n in zip(beta, counts)]
    threshold, _, _ = fit.fit_threshold(GEOMETRIES, drawn_vt, counts)
    found, _, _ = fit.fit_beta(GEOMETRIES, drawn_beta, counts)
    found.update(threshold)
    for name, truth in (("a_vt_mv_um", 7), ("a_beta_pct_um", 0.5), ("width_nm", 3), ("length_nm", 4)):
        value, error = found[name]
        assert 0 < error < 0.2 * truth, name
        assert abs(value - truth) <= 3 * error, (name, value, error)


def test_fewer_than_three_areas_refused():
    two = [Geometry("a", 2, 2), Geometry("b", 4, 1), Geometry("c", 1, 1), Geometry("d", 0.5, 2)]
    with pytest.raises(FitError, match="three different gate areas"):
        fit.fit_threshold(two, [3.5, 3.5, 7, 7], [100] * 4)
    with pytest.raises(FitError, match="three different gate areas"):
        fit.fit_beta(two, [0.3, 0.3, 0.6, 0.6], [100] * 4)


def test_input_with_two_areas_refused(tmp_path):
    text = (ROOT / "tests" / "cases" / "fit_small.in.toml").read_text()
    text = text.replace('w_um = 4\nl_um = 4', 'w_um = 1\nl_um = 1').replace('w_um = 0.3\nl_um = 2', 'w_um = 1\nl_um = 1')
    path = tmp_path / "two.in.toml"
    path.write_text(text)
    with pytest.raises(FitError, match="three different gate areas"):
        fit.read_inputs(path)


def test_too_few_geometries_for_the_terms_refused():
    three = GEOMETRIES[:3]
    with pytest.raises(FitError, match="cannot fit 3 coefficients"):
        fit.fit_beta(three, [0.07, 0.33, 1.3], [100] * 3)


@pytest.mark.parametrize("w, l", [(0.29, 2), (10.01, 2), (2, 0.44), (2, 10.01)])
def test_geometry_just_outside_model_range_refused(w, l):
    with pytest.raises(FitError, match="outside the model's"):
        fit.check_geometry(Geometry("edge", w, l))


@pytest.mark.parametrize("w, l", [(0.3, 0.45), (10, 10)])
def test_geometry_on_model_bounds_accepted(w, l):
    fit.check_geometry(Geometry("edge", w, l))


def test_missing_and_garbled_sigmas_refused():
    with pytest.raises(FitError, match="missing, zero or not finite"):
        fit.fit_threshold(GEOMETRIES, [7, float("nan"), 1, 1, 1, 1], [100] * 6)
    with pytest.raises(FitError, match="do not line up"):
        fit.fit_threshold(GEOMETRIES, [7, 1, 1], [100] * 3)


# extraction
def test_extraction_refusals():
    gate = np.linspace(0.2, 2.0, 361)
    rising = 1e-4 * np.maximum(gate - 0.6, 0) ** 2
    with pytest.raises(FitError, match="end of the sweep"):
        fit.extract(gate, rising, 0.05)
    with pytest.raises(FitError, match="non-finite"):
        fit.extract(gate, np.where(gate > 1, np.nan, rising), 0.05)
    with pytest.raises(FitError, match="missing points"):
        fit.extract(gate, rising[:-1], 0.05)
    with pytest.raises(FitError, match="rising series"):
        fit.extract(gate[::-1], rising, 0.05)


def synthetic_linear_device(vt, beta, drain_v, theta=0.05):
    """Square-law Id(Vgs) at a fixed drain, with a mobility degradation theta (1/V) that gives gm a peak."""
    gate = np.arange(0.2, 2.0 + 1e-9, 0.005)
    overdrive = gate - vt
    current = np.where(overdrive > drain_v, beta * (overdrive * drain_v - drain_v ** 2 / 2),
                       np.where(overdrive > 0, beta / 2 * overdrive ** 2, 0.0))
    return gate, current / (1 + theta * np.maximum(overdrive, 0))


def test_extracted_vt_of_a_synthetic_device():
    # Linear region at 50 mV of drain: VT = Vgs - Id / gm - Vds / 2 returns the square law's 0.6 V.
    vt, _ = fit.extract(*synthetic_linear_device(0.6, 2e-4, 0.05), 0.05)
    assert vt == pytest.approx(0.6, abs=0.002)


def test_extracted_beta_of_a_synthetic_device():
    # gm in the linear region is beta Vds, less the 0.05 / V degradation at the peak.
    _, beta = fit.extract(*synthetic_linear_device(0.6, 2e-4, 0.05), 0.05)
    assert beta == pytest.approx(2e-4, rel=0.02)


def test_threshold_shift_moves_extracted_vt(tmp_path):
    # PSP's delvto and factuo on two of three nominal devices, as a test structure would carry them
    devices = "\n".join(f"VD{k} d{k} 0 0.05\nXM{k} d{k} g 0 0 sg13_hv_nmos w=1u l=1u" for k in (1, 2, 3))
    deck = "\n".join(["* known shifts", ".lib cornerMOShv.lib mos_tt", ".temp 27", "VG g 0 0", devices,
                      ".control",
                      "alter @n.xm2.nsg13_hv_nmos[delvto] = 0.01",
                      "alter @n.xm3.nsg13_hv_nmos[factuo] = 1.02",
                      "dc VG 0.2 2 5m",
                      "write shifted.raw",
                      ".endc", ".end", ""])
    run = spice.run_decks({"known_shifts": deck}, tmp_path, workers=1)["known_shifts"]
    traces = spice.read_traces(run.deck.parent / "shifted.raw")
    base, shifted, faster = (fit.extract(traces["v(g)"], -traces[f"i(vd{k})"], 0.05) for k in (1, 2, 3))
    assert shifted[0] - base[0] == pytest.approx(0.010, abs=0.001)
    assert shifted[1] == pytest.approx(base[1], rel=1e-3)

    # Series resistance takes part of a mobility step, so 2 percent of factuo gives 1.86 percent of beta.
    assert 1.017 < faster[1] / base[1] < 1.020
    assert faster[0] == pytest.approx(base[0], abs=0.001)


def test_missing_and_garbled_raw_refused(tmp_path):
    inputs = fit.read_inputs(ROOT / "tests" / "cases" / "fit_small.in.toml")
    missing = spice.Run("sweep", tmp_path / "sweep.cir", tmp_path / "sweep.raw", tmp_path / "sweep.log", 0)
    with pytest.raises(SpiceError, match="raw file not found"):
        fit.extract_runs(inputs, [missing])
    garbled = tmp_path / "garbled.raw"
    shutil.copyfile(ROOT / "tests" / "cases" / "garbled.raw", garbled)
    with pytest.raises(SpiceError):
        fit.extract_runs(inputs, [spice.Run("sweep", tmp_path / "g.cir", garbled, tmp_path / "g.log", 0)])


# repeatable runs
@pytest.fixture(scope="module")
def small_runs(tmp_path_factory):
    inputs = fit.read_inputs(ROOT / "tests" / "cases" / "fit_small.in.toml")
    return [fit.run_fit(inputs, tmp_path_factory.mktemp(f"small{k}"), workers=2) for k in (0, 1)], inputs


def test_seed_list_gives_the_same_json(small_runs):
    (first, second), _ = small_runs
    assert json.dumps(first) == json.dumps(second)
    assert first["seeds"] == [71, 72]


def test_other_seeds_give_other_samples(small_runs, tmp_path):
    (first, _), inputs = small_runs
    inputs["run"]["seeds"] = [73, 74]
    other = fit.run_fit(inputs, tmp_path, workers=2)
    assert other["geometries"][0]["sigma_vt_mv"] != first["geometries"][0]["sigma_vt_mv"]


# confidence band and the error of a root
def test_two_sided_confidence_band_by_hand():
    # 100 degrees of freedom: chi-square 129.561 at 0.975 and 74.222 at 0.025,
    # so sqrt(100 / 129.561) = 0.8785 and sqrt(100 / 74.222) = 1.1607
    low, high = fit.sigma_interval(1.0, 101, 0.95)
    assert low == pytest.approx(0.8785, abs=5e-4)
    assert high == pytest.approx(1.1607, abs=5e-4)


def test_error_of_a_root_by_hand():
    # sqrt(4) = 2, and an error of 0.4 on the square is 0.4 / (2 x 2) = 0.1 on the root
    assert fit.root_of_square(4.0, 0.16, "A_VT") == pytest.approx((2.0, 0.1))


# relations at one point
def test_plain_relation_by_hand():
    # 1 percent of beta, 2 mV at 0.3 V: hypot(1, 2 * 2 / 300 * 100) = hypot(1, 1.3333) = 1.6667 percent
    assert relations.source_mismatch(0.01, 0.002, 0.3) == pytest.approx(0.016667, rel=1e-4)
    assert relations.source_mismatch(0.01, 0, 0.3) == pytest.approx(0.01)
    assert relations.source_mismatch(0, 0.002, 0.3) == pytest.approx(0.013333, rel=1e-4)


def test_degenerated_relation_by_hand():
    # gm Rs = 3: device 1.6667 / 4 = 0.41667 percent, resistor 2 percent * 3 / 4 = 1.5 percent
    assert relations.degenerated_source_mismatch(0.01, 0.002, 0.3, 3, 0.02) == pytest.approx(
        math.hypot(0.0041667, 0.015), rel=1e-4)
    assert relations.degenerated_source_mismatch(0.01, 0, 0.3, 3, 0) == pytest.approx(0.0025)
    assert relations.degenerated_source_mismatch(0, 0.002, 0.3, 3, 0) == pytest.approx(0.013333 / 4, rel=1e-4)
    assert relations.degenerated_source_mismatch(0, 0, 0.3, 3, 0.02) == pytest.approx(0.015)


@pytest.mark.parametrize("beta, vt, overdrive", [(0.01, 0.002, 0.3), (0.002, 0.005, 0.15), (0.03, 0, 0.6)])
def test_degenerated_relation_without_resistor_is_the_plain_one(beta, vt, overdrive):
    assert relations.degenerated_source_mismatch(beta, vt, overdrive, 0, 0.05) == pytest.approx(
        relations.source_mismatch(beta, vt, overdrive), rel=1e-12)


def test_beta_terms_by_hand():
    # 0.5 percent um over 1 um2, 3 nm over 0.3 um (1 percent), 3 nm over 0.45 um (0.6667 percent)
    assert relations.beta_mismatch(0.5, 1, 1) == pytest.approx(0.005)
    assert relations.beta_mismatch(0, 0.3, 10, width_nm=3) == pytest.approx(0.01)
    assert relations.beta_mismatch(0, 10, 0.45, length_nm=3) == pytest.approx(0.0066667, rel=1e-4)


def test_relation_refusals():
    with pytest.raises(ValueError):
        relations.source_mismatch(0.01, 0.002, 0)
    with pytest.raises(ValueError):
        relations.degenerated_source_mismatch(0.01, 0.002, 0.3, -1, 0.01)
    with pytest.raises(ValueError):
        relations.beta_mismatch(0.5, 0, 1)


# tolerances
@pytest.mark.parametrize("predicted, within", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_relation_tolerance_edges(predicted, within):
    error, found = fit.agreement(predicted, 1.0)
    assert error == pytest.approx(predicted - 1)
    assert found is within


def test_relation_against_no_spread_refused():
    with pytest.raises(FitError, match="cannot compare"):
        fit.agreement(0.01, 0)
    with pytest.raises(FitError, match="cannot compare"):
        fit.agreement(float("nan"), 0.01)


@pytest.mark.parametrize("a_vt, within", [(7.699, True), (7.701, False), (6.301, True), (6.299, False)])
def test_kit_tolerance_edges(a_vt, within):
    coefficients = {"a_vt_mv_um": (a_vt, 0.1), "a_beta_pct_um": (0.5, 0.01), "width_nm": (9, 1), "length_nm": (1, 1)}
    rows = {row["coefficient"]: row for row in fit.compare_with_kit(coefficients)}
    assert rows["a_vt_mv_um"]["within"] is within
    assert rows["a_beta_pct_um"]["within"] is True

    # the width and length terms are reported beside the kit's, never gated
    assert rows["width_nm"]["within"] is None and rows["width_nm"]["ratio"] == pytest.approx(3)


# committed fit
def test_committed_fit_against_the_kit(committed):
    rows = {row["coefficient"]: row for row in committed["kit_comparison"]}
    assert rows["a_vt_mv_um"]["kit"] == 7.0
    assert rows["a_beta_pct_um"]["kit"] == 0.5
    if "monotrim:fit:sg13_hv_nmos" not in pending_rows():
        for name in ("a_vt_mv_um", "a_beta_pct_um"):
            assert abs(rows[name]["ratio"] - 1) <= fit.KIT_TOLERANCE, rows[name]
    for entry in committed["coefficients"].values():
        assert entry["kind"] == "single-device"


def test_committed_relation_check(committed):
    rows = committed["current_sources"]["rows"]
    overdrives = [row["overdrive_v"] for row in rows if row["gm_rs"] == 0]
    assert len(overdrives) >= 3 and min(overdrives) <= 0.151 and max(overdrives) >= 0.599
    assert len({round(row["gm_rs"], 1) for row in rows if row["gm_rs"] > 0}) >= 2
    # rhigh from the kit's r3_cmc parameters, 1 um drawn and 0.96 um effective: 5 percent um of sheet
    # resistance over the body, 0.01 um^1.5 of width over sqrt(L), 0.01 um^1.5 of length over sqrt(W)
    for row in rows:
        if row["gm_rs"] > 0:
            length = {1.06: 27, 3.11: 80}[round(row["gm_rs"], 2)]
            hand = math.sqrt((5 / math.sqrt(0.96 * length)) ** 2 + (1 / math.sqrt(length) / 0.96) ** 2
                             + (1 / math.sqrt(0.96) / length) ** 2)
            assert row["resistor_sigma_pct"] == pytest.approx(hand, rel=0.05), row
    if "monotrim:relations:mismatch" not in pending_rows():
        for row in rows:
            assert abs(row["error_pct"]) <= fit.RELATION_TOLERANCE * 100, row


def test_committed_fit_covers_the_model_range(committed):
    rows = committed["geometries"]
    assert len(rows) >= 7
    assert min(row["samples"] for row in rows) >= 300
    assert min(row["w_um"] / row["ng"] for row in rows) == fit.W_RANGE_UM[0]
    assert min(row["l_um"] for row in rows) == fit.L_RANGE_UM[0]
    assert committed["generated_by"].startswith("monotrim fit ")
    assert "--short" not in committed["generated_by"]


def test_sizing_takes_the_fitted_coefficients(committed):
    design = json.loads((ROOT / "design" / "dac8.json").read_text())
    for name in ("a_vt_mv_um", "a_beta_pct_um", "width_nm", "length_nm"):
        assert design["mismatch"][name] == committed["coefficients"][name]["value"]
    unit = design["devices"]["unit"]
    assert design["unit"]["sigma_pct"] == pytest.approx(
        sizing.unit_mismatch(design["mismatch"], unit["w_um"], unit["l_um"], design["unit"]["overdrive_v"]) * 100,
        abs=6e-4)


# the short form CI runs
@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    return fit.run_fit(fit.read_inputs(INPUTS), tmp_path_factory.mktemp("short"), short=True, workers=2)


def test_short_form_agrees_with_committed_fit(short_run, committed):
    assert short_run["seeds"] == committed["seeds"][:len(short_run["seeds"])]
    assert fit.compare_runs(short_run, committed) == []


def test_short_form_holds_every_source_relation(short_run):
    rows = short_run["current_sources"]["rows"]
    assert [row["case"] for row in rows] == ["plain_0", "plain_1", "plain_2", "degenerated_0", "degenerated_1"]
    for row in rows:
        assert abs(row["error_pct"]) <= fit.RELATION_TOLERANCE * 100, row
        assert row["within"] is True, row


def test_short_form_degenerated_sources_at_their_loop_gain(short_run):
    # rhigh of 27 and 80 um at 0.3 V of overdrive, where the device gm is about 26 uS
    degenerated = {row["case"]: row for row in short_run["current_sources"]["rows"] if row["gm_rs"] > 0}
    assert degenerated["degenerated_0"]["gm_rs"] == pytest.approx(1.06, rel=0.02)
    assert degenerated["degenerated_1"]["gm_rs"] == pytest.approx(3.11, rel=0.02)
    for row in degenerated.values():
        assert row["overdrive_v"] == pytest.approx(0.3, abs=0.01), row


# comparison of runs
def shifted(result, factor):
    copy = json.loads(json.dumps(result))
    copy["geometries"][0]["sigma_vt_mv"] *= factor
    return copy


def test_comparison_just_past_the_band(committed):
    row = committed["geometries"][0]
    bands = 2 * len(committed["geometries"]) + len(committed["current_sources"]["rows"])
    low, high = fit.sigma_interval(row["sigma_vt_mv"], row["samples"], 1 - 0.05 / bands)
    sigma = row["sigma_vt_mv"]
    assert fit.compare_runs(committed, shifted(committed, high / sigma * 0.9999)) == []
    assert len(fit.compare_runs(committed, shifted(committed, high / sigma * 1.001))) == 1

    # the lower edge, with the two runs in the other order
    assert fit.compare_runs(shifted(committed, sigma / low * 0.9999), committed) == []
    assert len(fit.compare_runs(shifted(committed, sigma / low * 1.001), committed)) == 1


def test_comparison_of_unlike_runs_refused(committed):
    fewer = json.loads(json.dumps(committed))
    fewer["geometries"].pop()
    with pytest.raises(FitError, match="different geometries"):
        fit.compare_runs(fewer, committed)
    broken = json.loads(json.dumps(committed))
    del broken["current_sources"]
    with pytest.raises(FitError, match="no 'current_sources'"):
        fit.compare_runs(broken, committed)


def test_command_refuses_a_missing_input(tmp_path, capsys):
    assert cli.main(["fit", str(tmp_path / "absent.toml"), "-o", str(tmp_path / "fit.json")]) == 1
    assert "fit input not found" in capsys.readouterr().err


def test_missing_and_garbled_result_refused(tmp_path):
    with pytest.raises(FitError, match="not found"):
        fit.read_result(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"coefficients": {"a_vt_mv_um": ')
    with pytest.raises(FitError):
        fit.read_result(garbled)
    partial = tmp_path / "partial.json"
    partial.write_text('{"coefficients": {"a_vt_mv_um": {"value": 7}}}')
    with pytest.raises(FitError, match="a_beta_pct_um"):
        fit.read_result(partial)
