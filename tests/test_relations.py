import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from monotrim import check, cli, montecarlo, relations

ROOT = Path(__file__).resolve().parent.parent


def run_cli(inputs, output, tmp_path, pending=ROOT / "signoff" / "pending", plots=None):
    arguments = ["check", str(inputs), "-o", str(output), "--work", str(tmp_path / "work"), "--pending", str(pending)]
    if plots is not None:
        arguments += ["--plots", str(plots)]
    return cli.main(arguments)


def edited(cases, tmp_path, old, new, name="edited.in.toml"):
    text = (cases / "relations_small.in.toml").read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


# tolerances and picks
@pytest.mark.parametrize("ratio, inside", [(1.19, True), (0.81, True), (1.21, False), (0.79, False)])
def test_inl_tolerance_edges(ratio, inside):
    assert check.within(ratio, check.INL_SIGMA_TOLERANCE) is inside
    assert check.within(ratio, check.DNL_SIGMA_TOLERANCE) is inside


@pytest.mark.parametrize("ratio, inside", [(1.049, True), (0.951, True), (1.051, False), (0.949, False)])
def test_rout_and_gradient_tolerance_edges(ratio, inside):
    assert check.within(ratio, check.ROUT_TOLERANCE) is inside
    assert check.within(ratio, check.GRADIENT_TOLERANCE) is inside


@pytest.mark.parametrize("tolerance", [check.INL_SIGMA_TOLERANCE, check.DNL_SIGMA_TOLERANCE,
                                       check.ROUT_TOLERANCE, check.GRADIENT_TOLERANCE])
def test_ratio_on_the_tolerance_is_inside(tolerance):
    assert check.within(1 - tolerance, tolerance) is True
    assert check.within(1 + tolerance, tolerance) is True


def test_worst_ratio_in_either_order():
    ratios = [1.05, 0.88, 1.1]
    assert check.worst(ratios) == 1
    assert check.worst(ratios[::-1]) == 1
    assert check.worst([1.1, 0.95]) == 0
    assert check.worst([0.95, 1.1]) == 1
    with pytest.raises(check.CheckError):
        check.worst([])
    with pytest.raises(check.CheckError):
        check.worst([1.0, math.nan])


def proof_entry(ratios):
    """A proof case of 6 bits whose runs carry these (segmented, unary) worst ratios."""
    runs = []
    for index, (segmented, unary) in enumerate(ratios):
        runs.append({"unit_sigma_pct": index + 1.0, "compared_codes": 54,
                     "segmented_over_unary": {"code": 30, "ratio": 1.0},
                     "worst": {"code": 10 + index, "predicted_lsb": segmented, "brute_force_lsb": 1.0, "ratio": segmented},
                     "unary_worst": {"code": 20 + index, "predicted_lsb": unary, "brute_force_lsb": 1.0, "ratio": unary}})
    return {"bits": 6, "thermometer_bits": 3, "binary_bits": 3, "samples": 100, "report_only": False, "runs": runs}


def test_proof_line_picks_the_worst_run_in_either_order():
    line = check.proof_lines([proof_entry([(1.02, 0.97), (0.9, 1.05)])])[0]
    assert line["ratio"] == 0.9 and "code 11" in line["note"] and line["within"]
    line = check.proof_lines([proof_entry([(0.9, 1.05), (1.02, 0.97)])])[0]
    assert line["ratio"] == 0.9 and "code 10" in line["note"]
    line = check.proof_lines([proof_entry([(1.0, 1.22), (0.9, 1.0)])])[0]
    assert line["ratio"] == 1.22 and "unary" in line["reference_source"] and not line["within"]


def dnl_proof(ratios):
    runs = [{"unit_sigma_pct": index + 1.0, "mid_code": {"code": 32, "predicted_lsb": 0.04, "brute_force_lsb": 0.04},
             "dnl_worst": {"step": 7 + index, "predicted_lsb": ratio, "brute_force_lsb": 1.0, "ratio": ratio}}
            for index, ratio in enumerate(ratios)]
    return [{"bits": 6, "runs": runs}]


def test_dnl_line_picks_the_worst_run_in_either_order():
    line = check.random_lines(dnl_proof([1.03, 0.92]), 6)[1]
    assert line["ratio"] == 0.92 and "code 8 to 9" in line["note"]
    line = check.random_lines(dnl_proof([0.92, 1.03]), 6)[1]
    assert line["ratio"] == 0.92 and "code 7 to 8" in line["note"]


def test_compared_codes_hold_the_mid_code():
    predicted = relations.random_inl_sigma(np.arange(64), 63, 0.01)
    chosen = check.compared_codes(predicted, 6)
    assert 32 in chosen and 0 not in chosen and 63 not in chosen
    assert np.all(predicted[chosen] >= predicted.max() / 2)

    # a profile whose mid code sits below half its largest value still compares the mid code
    skewed = np.linspace(1, 0, 64)
    assert 32 in check.compared_codes(skewed, 6)


def test_misses_ignore_pending_and_reported_lines():
    lines = [
        {"name": "held", "gated": True, "within": False, "pending": True},
        {"name": "open", "gated": True, "within": False, "pending": False},
        {"name": "reported", "gated": False, "within": False, "pending": False},
        {"name": "met", "gated": True, "within": True, "pending": False},
    ]
    assert [entry["name"] for entry in check.misses({"lines": lines})] == ["open"]
    assert [entry["name"] for entry in check.misses({"lines": lines[::-1]})] == ["open"]


# hand calculations
def test_rout_inl_by_hand():
    # 255^2 x 500 / (4 x 82e6) = 0.0991 LSB
    assert relations.rout_inl(255, 500, 82e6) == pytest.approx(0.0991, abs=5e-5)
    assert relations.rout_inl_profile(127, 255, 500, 82e6) == pytest.approx(127 * 128 * 500 / 82e6)

    # (500 / 82e6)^2 255^3 / (12 sqrt 3) = 2.966e-5 LSB, odd about mid code
    assert relations.differential_rout_inl(255, 500, 82e6) == pytest.approx(2.966e-5, rel=1e-3)
    profile = relations.differential_rout_inl_profile(np.arange(256), 255, 500, 82e6)
    assert profile[54] > 0 > profile[201]
    assert profile[54] == pytest.approx(-profile[201])


def test_random_inl_sigma_by_hand():
    # 0.01 sqrt(128 x 128 / 256) = 0.080 LSB
    assert relations.random_inl_sigma(128, 256, 0.01) == pytest.approx(0.080)
    assert relations.random_inl_sigma(0, 256, 0.01) == 0


def test_dnl_sigma_by_hand():
    # 4 + 4 bits at 1 percent: step 0 switches 1 unit, 7 to 8 switches 15, the carry 15 to 16 switches 31
    sigma = relations.segmented_dnl_sigma(4, 4, 0.01)
    assert sigma.size == 255
    assert sigma[0] == pytest.approx(0.01)
    assert sigma[7] == pytest.approx(0.01 * math.sqrt(15))
    assert sigma[15] == pytest.approx(0.01 * math.sqrt(31))
    assert sigma.max() == sigma[15] == sigma[239]
    assert np.all(relations.segmented_dnl_sigma(6, 0, 0.01) == 0.01)


def test_gradient_by_hand():
    # 1e-4 x 64 x 192 / 2 = 0.6144 LSB below the line, the peak 1e-4 x 256^2 / 8 = 0.8192 LSB at 128
    assert relations.gradient_inl_profile(64, 256, 1e-4) == pytest.approx(-0.6144)
    assert relations.gradient_inl(256, 1e-4) == pytest.approx((-0.8192, 128))

    # the brute force holds the exact form, the parabola over 1 + (N - 1) step / 2
    step = 1e-4
    brute = montecarlo.sequential_gradient_inl(8, step)
    assert brute[64] == pytest.approx(-step * 64 * 191 / 2 / (1 + 254 * step / 2))


def test_yield_relation_and_share_by_hand():
    # a unit sigma of 1/32 at 8 bits puts 0.5 LSB at one sigma of the relation, 2 Phi(1) - 1 = 0.6827
    assert relations.bosch_yield(8, 1 / 32) == pytest.approx(0.6827, abs=1e-4)

    # the samples of test_montecarlo, worst INL 11/16 and 13/16: one of two within 0.75 LSB
    draws = np.zeros((2, 15))
    draws[0, 8] = draws[1, 12] = 1
    assert montecarlo.inl_yield(1, 2, 2, 0.75, draws=draws) == 0.5


def test_largest_dnl_sigma_sits_at_a_thermometer_carry():
    _, dnl = montecarlo.linearity_sigma(0.01, 4, 4, samples=2000, seed=1)
    assert np.argmax(dnl) % 16 == 15
    assert dnl.max() == pytest.approx(0.01 * math.sqrt(31), rel=0.1)


def test_nodal_solution_by_hand():
    # code 1 of 2 cells: OUTP = (VDD / R1 - I) / (1 / R1 + 1 / r0), OUTN the same
    outputs = check.nodal_outputs(2, 500, 1e5, 4e-6, 3.3)
    expected = (3.3 / 500 - 4e-6) / (1 / 500 + 1 / 1e5)
    assert outputs[1] == pytest.approx([expected, expected], rel=1e-12)
    assert outputs[0, 0] == pytest.approx(3.3, rel=1e-12)
    assert outputs[2, 1] == pytest.approx(3.3, rel=1e-12)


# bad input
@pytest.mark.parametrize("old, new, message", [
    ("bits = 6\nthermometer_bits = 3\nsamples = 400\nseed = 6100", "bits = 0\nthermometer_bits = 0\nsamples = 400\nseed = 6100",
     "bits = 0 is not between 2"),
    ("bits = 6\nthermometer_bits = 3\nsamples = 400\nseed = 6100", "bits = 6.5\nthermometer_bits = 3\nsamples = 400\nseed = 6100",
     "bits = 6.5 is not an integer"),
    ("bits = 6\nthermometer_bits = 3\nsamples = 400\nseed = 6100", "bits = 15\nthermometer_bits = 3\nsamples = 400\nseed = 6100",
     "bits = 15 is not between 2 and 14"),
    ("bits = 6\nthermometer_bits = 3\nsamples = 400\nseed = 6100",
     "bits = 14\nthermometer_bits = 7\nsamples = 3052\nseed = 6100", "exceed 50000000 points"),
    ("thermometer_bits = 3\nsamples = 400\nseed = 6100", "thermometer_bits = 7\nsamples = 400\nseed = 6100",
     "thermometer_bits = 7 is not between 0 and 6"),
    ("unit_sigmas_pct = [1.0, 2.0]", "unit_sigmas_pct = [1.0, -2.0]", "is not a positive number"),
    ("unit_sigmas_pct = [1.0, 2.0]", "unit_sigmas_pct = [nan, 2.0]", "is not a positive number"),
    ("unit_sigmas_pct = [1.0, 2.0]", "unit_sigmas_pct = [1.0, 20.5]", "above 20 percent"),
    ("samples = 400\nseed = 6100", "samples = 99\nseed = 6100", "samples = 99 is not at least 100"),
    ("[gradient]", "[gradients]", "table [gradient] is missing"),
    ("units = 31", "units = 31 31", "Expected newline"),
])
def test_bad_input_refused_and_nothing_written(cases, tmp_path, capsys, old, new, message):
    inputs = edited(cases, tmp_path, old, new)
    output = tmp_path / "relations.json"
    assert run_cli(inputs, output, tmp_path, plots=tmp_path / "plots") == 1
    assert message in capsys.readouterr().err
    assert not output.exists()
    assert not (tmp_path / "plots").exists()


def test_unit_sigma_at_its_bound_accepted(cases, tmp_path):
    inputs = edited(cases, tmp_path, "unit_sigmas_pct = [1.0, 2.0]", "unit_sigmas_pct = [1.0, 20.0]")
    assert check.read_inputs(inputs)["proof"]["unit_sigmas_pct"] == [1.0, 20.0]


def test_sample_count_at_its_bound_accepted(cases, tmp_path):
    inputs = edited(cases, tmp_path, "samples = 400\nseed = 6100", "samples = 100\nseed = 6100")
    assert check.read_inputs(inputs)["proof"]["case"][0]["samples"] == 100


@pytest.mark.parametrize("call", [
    lambda: relations.random_inl_sigma(10, 63, -0.01),
    lambda: relations.random_inl_sigma(10, 63, math.nan),
    lambda: relations.random_inl_sigma(64, 63, 0.01),
    lambda: relations.random_inl_sigma(10, 63.5, 0.01),
    lambda: relations.segmented_dnl_sigma(0, 0, 0.01),
    lambda: relations.rout_inl(255, 500, 0),
    lambda: relations.differential_rout_inl(255, math.nan, 82e6),
    lambda: relations.gradient_inl(255, math.inf),
    lambda: montecarlo.linearity_sigma(0.01, 3, 3, samples=1),
])
def test_relations_refuse_bad_arguments(call):
    with pytest.raises(ValueError):
        call()


@pytest.mark.parametrize("units", [0, 1])
def test_random_inl_sigma_below_two_units_refused(units):
    with pytest.raises(ValueError, match="at least 2"):
        relations.random_inl_sigma(0, units, 0.01)


def test_random_inl_sigma_of_two_units_by_hand():
    # one unit on of two: sigma sqrt(1 x 1 / 2) = 0.7071 units
    assert relations.random_inl_sigma(1, 2, 0.01) == pytest.approx(0.007071, rel=1e-4)


def test_missing_inputs_refused(cases, tmp_path, capsys):
    output = tmp_path / "relations.json"
    assert run_cli(tmp_path / "none.in.toml", output, tmp_path) == 1
    assert "check input not found" in capsys.readouterr().err
    assert run_cli(cases / "relations_small.in.toml", output, tmp_path, pending=tmp_path / "pending") == 1
    assert "pending list not found" in capsys.readouterr().err
    inputs = edited(cases, tmp_path, 'design = "design/dac8.json"', 'design = "design/none.json"')
    assert run_cli(inputs, output, tmp_path) == 1
    assert "design file not found" in capsys.readouterr().err
    assert not output.exists()


def test_garbled_design_file_refused(tmp_path):
    design = tmp_path / "dac8.json"
    design.write_text('{"unit": {"sigma_pct": "1.6"}}')
    with pytest.raises(check.CheckError, match="is not a positive number"):
        check.sizing_sigma_pct(design)
    design.write_text('{"unit": ')
    with pytest.raises(check.CheckError):
        check.sizing_sigma_pct(design)


def test_missing_or_garbled_result_refused(tmp_path):
    with pytest.raises(check.CheckError, match="not found"):
        check.read_result(tmp_path / "relations.json")
    committed = json.loads((ROOT / "design" / "relations.json").read_text())

    garbled = tmp_path / "garbled.json"
    garbled.write_text((ROOT / "design" / "relations.json").read_text()[:5000])
    with pytest.raises(check.CheckError):
        check.read_result(garbled)

    reordered = dict(reversed(list(committed.items())))
    garbled.write_text(json.dumps(reordered))
    with pytest.raises(check.CheckError, match="first field"):
        check.read_result(garbled)

    committed["lines"][0]["ratio"] = "1.0"
    garbled.write_text(json.dumps(committed))
    with pytest.raises(check.CheckError, match="is not a number"):
        check.read_result(garbled)

    committed = json.loads((ROOT / "design" / "relations.json").read_text())
    committed["profiles"]["inl_sigma"]["runs"][0]["unary_lsb"].pop()
    garbled.write_text(json.dumps(committed))
    with pytest.raises(check.CheckError, match="not 256 codes long"):
        check.read_result(garbled)


# gating
@pytest.mark.parametrize("total_pct, inside", [(9.8, True), (10.2, False)])
def test_gradient_gate_each_side_of_its_tolerance(cases, tmp_path, capsys, total_pct, inside):
    # The sequential brute force sits under the parabola by 1 + total / 2, so 10 percent is the edge.
    inputs = edited(cases, tmp_path, "total_pct = 1.0", f"total_pct = {total_pct}")
    output = tmp_path / "relations.json"
    pending = tmp_path / "pending"
    pending.write_text("")
    assert run_cli(inputs, output, tmp_path, pending=pending) == (0 if inside else 1)
    printed = capsys.readouterr()
    assert ("gradient_peak" in printed.err) is not inside

    # the row still in pending holds the miss open
    pending.write_text(f"{check.GRADIENT_ROW}  not met yet\n")
    assert run_cli(inputs, output, tmp_path, pending=pending) == 0
    assert "MISSED, row pending" in capsys.readouterr().out or inside


def test_short_check_gives_the_same_json_twice(cases, tmp_path):
    first, second = tmp_path / "first.json", tmp_path / "second.json"
    assert run_cli(cases / "relations_small.in.toml", first, tmp_path) == 0
    assert run_cli(cases / "relations_small.in.toml", second, tmp_path) == 0
    assert first.read_bytes() == second.read_bytes()
    assert "speed" not in first.read_text() and not re.search(r'"\w*(seconds|time)\w*"', first.read_text())


def test_committed_result_matches_a_fresh_run(tmp_path, capsys):
    output = tmp_path / "relations.json"
    assert run_cli(ROOT / "design" / "relations.in.toml", output, tmp_path) == 0
    assert output.read_text() == (ROOT / "design" / "relations.json").read_text()
    printed = capsys.readouterr().out
    for name in ("random_inl", "dnl", "rout_single_ended_nodal", "gradient_peak", "proof_6bit", "proof_8bit",
                 "proof_10bit", "proof_12bit", "speed"):
        assert re.search(rf"^{name}: ", printed, re.MULTILINE)
