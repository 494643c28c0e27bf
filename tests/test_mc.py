import csv
import json
import math
from pathlib import Path

import pytest

from monotrim import mc
from monotrim.mc import MonteCarloError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "dac8.json"

# five samples around the 0.5 LSB bound, one just under it and one just over
INL_RAW = [0.1, 0.2, 0.4999, 0.5001, 0.9]
INL_MID = [0.1, -0.1, 0.2, -0.2, 0.0]
IDD = [1.10, 1.11, 1.12, 1.13, 1.14]

# By hand. Mean 2.2 / 5. Squared deviations 0.1156, 0.0576, 0.0599^2, 0.0601^2 and 0.2116 sum to
# 0.39200002, over n - 1 = 4. The linear 95th percentile sits at 0.95 x 4 = 3.8 in sorted order,
# so 0.5001 + 0.8 x (0.9 - 0.5001). Three of five are within 0.5 LSB.
HAND_RAW = {"mean": 0.44, "sigma": math.sqrt(0.39200002 / 4), "p95": 0.82002, "largest": 0.9, "within": 0.6}
HAND_MID_SIGMA = math.sqrt(0.1 / 4)

# 0.01675 x sqrt(128 x 127 / 255), the mid-code sigma of 255 units at the sizing's 1.675 percent
HAND_MID_RELATION = 0.13373700


def write_runs(folder, inl_raw, inl_mid, idd, cases):
    """Run folders as signoff sim leaves them, each with a post.log built from a real one."""
    template = (cases / "mc_post.txt").read_text()
    for number, figures in enumerate(zip(inl_raw, inl_mid, idd), start=1):
        text = template
        for name, value in zip(mc.FIGURES, figures):
            text = "\n".join(f"{name} = {value}" if line.startswith(f"{name} =") else line
                             for line in text.splitlines()) + "\n"
        run = folder / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(text)
    return folder


@pytest.fixture
def runs(tmp_path, cases):
    return write_runs(tmp_path / "static", INL_RAW, INL_MID, IDD, cases)


def test_real_log_reads_its_figures(tmp_path, cases):
    # post.log of sample 1 of a make mc run, kept as .txt because the repository ignores logs
    (tmp_path / "post.log").write_text((cases / "mc_post.txt").read_text())
    assert mc.read_sample(tmp_path) == {"inl_raw_lsb": 0.163023, "inl_mid_lsb": 0.0205332, "idd_ma": 1.10309}


# distribution
@pytest.mark.parametrize("order", [1, -1], ids=["largest last", "largest first"])
def test_distribution_against_hand_numbers(tmp_path, cases, order):
    folder = write_runs(tmp_path / "static", INL_RAW[::order], INL_MID[::order], IDD[::order], cases)
    figures = mc.measured(mc.read_samples(folder, 5))
    raw = figures["inl_raw"]
    for key, value in HAND_RAW.items():
        assert raw[key] == pytest.approx(value, rel=1e-9), key
    assert raw["within_count"] == 3
    assert raw["largest_sample"] == (5 if order == 1 else 1)
    assert figures["inl_mid"]["sigma"] == pytest.approx(HAND_MID_SIGMA, rel=1e-9)
    assert figures["idd"]["mean"] == pytest.approx(1.12, rel=1e-9)
    assert figures["idd"]["largest"] == pytest.approx(1.14)
    assert figures["idd"]["largest_sample"] == (5 if order == 1 else 1)


def test_the_bound_itself_is_within():
    # as montecarlo.inl_yield counts it
    assert mc.distribution([0.5, 0.6, 0.4])["within"] == pytest.approx(2 / 3)


# broken runs
def test_garbled_figure_fails(runs):
    log = runs / "tt_sample_3" / "post.log"
    log.write_text(log.read_text().replace("inl_mid_lsb = 0.2", "inl_mid_lsb = 0.2.1"))
    with pytest.raises(MonteCarloError, match="tt_sample_3.*garbled value line"):
        mc.read_samples(runs, 5)


def test_missing_figure_fails(runs):
    log = runs / "tt_sample_4" / "post.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("idd_ma")))
    with pytest.raises(MonteCarloError, match="tt_sample_4.*missing values: idd_ma"):
        mc.read_samples(runs, 5)


def test_negative_inl_raw_fails(tmp_path, cases):
    folder = write_runs(tmp_path / "static", [0.1, -1e-6, 0.2], INL_MID[:3], IDD[:3], cases)
    with pytest.raises(MonteCarloError, match="tt_sample_2.*inl_raw_lsb = -1e-06 is negative"):
        mc.read_samples(folder, 3)


def test_zero_inl_raw_is_read(tmp_path, cases):
    folder = write_runs(tmp_path / "static", [0.1, 0.0, 0.2], INL_MID[:3], IDD[:3], cases)
    assert [sample["inl_raw_lsb"] for sample in mc.read_samples(folder, 3)] == [0.1, 0.0, 0.2]


def test_missing_log_fails(runs):
    (runs / "tt_sample_2" / "post.log").unlink()
    with pytest.raises(MonteCarloError, match="post script log not found.*tt_sample_2"):
        mc.read_samples(runs, 5)


def test_missing_sample_fails(runs):
    (runs / "tt_sample_5" / "post.log").unlink()
    (runs / "tt_sample_5").rmdir()
    with pytest.raises(MonteCarloError, match=r"missing for 1 of the 5 samples asked for \(samples 5\)"):
        mc.read_samples(runs, 5)


def test_sample_beyond_the_count_fails(runs):
    with pytest.raises(MonteCarloError, match="beyond the 4 asked for"):
        mc.read_samples(runs, 4)


# prediction
def test_relation_against_hand_number():
    prediction = mc.predicted(0.01675, 4, 4, samples=1000)
    assert prediction["mid_code"] == 128
    assert prediction["inl_mid_sigma"] == pytest.approx(HAND_MID_RELATION, rel=1e-6)


def test_brute_force_share_against_the_sizing():
    design = json.loads(DESIGN.read_text())
    prediction = mc.predicted(*mc.sizing(DESIGN))
    assert prediction["unit_sigma"] == pytest.approx(0.01675)
    assert prediction["inl_raw"]["within"] == pytest.approx(design["unit"]["brute_force_yield"], abs=1e-3)


@pytest.mark.parametrize("measured, inside", [(0.79, False), (0.8, True), (0.81, True), (1.24, True), (1.25, True),
                                              (1.26, False)])
def test_ratio_window_edges(measured, inside):
    row = mc.ratio_row("figure", measured, 1.0, "hand")
    assert row["ratio"] == pytest.approx(measured)
    assert row["inside"] is inside


def test_mid_sigma_is_held_against_the_relation_only(runs):
    measure = mc.measured(mc.read_samples(runs, 5))
    rows = mc.comparisons(measure, mc.predicted(0.01675, 4, 4, samples=1000))
    assert rows[0]["measured"] == pytest.approx(HAND_MID_SIGMA)
    assert rows[0]["predicted"] == pytest.approx(HAND_MID_RELATION, rel=1e-6)
    assert [row["measured"] for row in rows[1:]] == pytest.approx([0.44, 0.82002, 0.6])


# command
def test_command_writes_both_files_and_passes_outside_the_window(runs, tmp_path, capsys):
    out = tmp_path / "mc"
    status = mc.main([str(runs), "--samples", "5", "--design", str(DESIGN), "--out", str(out),
                      "--brute-force-samples", "1000"])
    assert status == 0
    summary = (out / "summary.txt").read_text()
    assert summary == capsys.readouterr().out
    assert "outside 0.8 to 1.25" in summary
    with open(out / "samples.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [float(row["inl_raw_lsb"]) for row in rows] == INL_RAW
    assert [int(row["sample"]) for row in rows] == [1, 2, 3, 4, 5]


def test_command_fails_and_clears_the_old_summary(runs, tmp_path, capsys):
    out = tmp_path / "mc"
    out.mkdir()
    (out / "summary.txt").write_text("an earlier run\n")
    status = mc.main([str(runs), "--samples", "6", "--design", str(DESIGN), "--out", str(out)])
    assert status == 1
    assert "samples 6" in capsys.readouterr().err
    assert not (out / "summary.txt").exists()
