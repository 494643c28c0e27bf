import math
import re

import pytest

from monotrim import kit as kits
from monotrim import spice
from monotrim.spice import SpiceError

DIVIDER = """\
* divider
v1 top 0 {{ vdd }}
r1 top mid {{ upper }}
r2 mid 0 {{ lower }}
.op
.end
"""

NMOS = """\
* one sg13_hv_nmos at one bias
.lib cornerMOShv.lib {{ section }}
vd d 0 1.65
vg g 0 1.2
xm d g 0 0 sg13_hv_nmos w=3u l=3u ng=1 m=1
.op
.end
"""


@pytest.fixture(scope="module")
def templates(tmp_path_factory):
    folder = tmp_path_factory.mktemp("templates")
    (folder / "divider.cir").write_text(DIVIDER)
    (folder / "nmos.cir").write_text(NMOS)
    return folder


@pytest.fixture(scope="module")
def dividers(templates, tmp_path_factory):
    decks = {
        "third": spice.render("divider.cir", dict(vdd=3.3, upper="1k", lower="2k"), templates),
        "fifth": spice.render("divider.cir", dict(vdd=3.3, upper="4k", lower="1k"), templates),
    }
    return spice.run_decks(decks, tmp_path_factory.mktemp("dividers"), workers=2)


def test_missing_variable_fails(templates):
    with pytest.raises(SpiceError, match="'lower' is undefined"):
        spice.render("divider.cir", dict(vdd=3.3, upper="1k"), templates)


def test_divider(dividers):
    assert dividers["third"].traces("v(mid)")["v(mid)"][0] == pytest.approx(2.2, rel=1e-9)
    assert dividers["fifth"].traces("v(mid)")["v(mid)"][0] == pytest.approx(0.66, rel=1e-9)
    assert dividers["third"].deck.parent != dividers["fifth"].deck.parent


def test_nmos_corners(templates, kit, tmp_path):
    decks = {process: spice.render("nmos.cir", dict(section=kits.corner_section(process, kit=kit)), templates)
             for process in ("ss", "tt", "ff")}
    runs = spice.run_decks(decks, tmp_path, workers=2)
    current = {process: -run.traces("i(vd)")["i(vd)"][0] for process, run in runs.items()}
    assert 1e-6 < current["ss"] < current["tt"] < current["ff"] < 1e-4
    assert "set num_threads=1" in (runs["tt"].deck.parent / ".spiceinit").read_text()


def test_failed_run_raises(tmp_path):
    with pytest.raises(SpiceError, match="ngspice failed: broken"):
        spice.run_decks({"broken": "* broken\nxm d d 0 0 nosuchmodel\n.op\n.end\n"}, tmp_path)


def test_missing_raw(tmp_path):
    with pytest.raises(SpiceError, match="raw file not found"):
        spice.read_traces(tmp_path / "none.raw", ["v(mid)"])


def test_empty_raw(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(SpiceError, match="raw file is empty"):
        spice.read_traces(tmp_path / "empty.raw", ["v(mid)"])


def test_garbled_raw(cases):
    with pytest.raises(SpiceError, match="not an ngspice raw file"):
        spice.read_traces(cases / "garbled.raw", ["v(mid)"])


def test_raw_cut_in_header(dividers, tmp_path):
    cut = tmp_path / "cut.raw"
    cut.write_bytes(dividers["third"].raw.read_bytes()[:150])
    with pytest.raises(SpiceError, match="no points"):
        spice.read_traces(cut, ["v(mid)"])


def test_missing_trace(dividers):
    with pytest.raises(SpiceError, match="trace v\\(nowhere\\) not in"):
        dividers["third"].traces("v(nowhere)")


def test_values():
    text = "Circuit: * bench\nunit_ua = 4.01e+00\nROUT_UNIT_MOHM   =  1.20e+02 at= 3.0e+00\n"
    assert spice.parse_values(text, ["unit_ua", "rout_unit_mohm"]) == {"unit_ua": 4.01, "rout_unit_mohm": 120.0}


@pytest.mark.parametrize("text, message", [
    ("unit_ua = 4.0x\n", "garbled"),
    ("unit_ua =\n", "garbled"),
    ("unit_ua = nan\n", "non-finite"),
    ("unit_ua = 4.0\nunit_ua = 4.1\n", "more than once"),
    ("rout_unit_mohm = 120\n", "missing values: unit_ua"),
])
def test_bad_values(text, message):
    with pytest.raises(SpiceError, match=message):
        spice.parse_values(text, ["unit_ua"])


def test_deck_without_control_runs_once(dividers):
    assert spice.read_text(dividers["third"].log).count("Doing analysis") == 1


# decks with a control section
@pytest.fixture(scope="module")
def rc_deck(cases):
    return (cases / "rc_control.cir").read_text()


@pytest.fixture(scope="module")
def rc_run(rc_deck, tmp_path_factory):
    return spice.run_decks({"rc_control": rc_deck}, tmp_path_factory.mktemp("rc"), workers=1)["rc_control"]


def test_control_section_runs_once(rc_run):
    # With -r, ngspice ran the transient a second time and printed a second report.
    log = spice.read_text(rc_run.log)
    for line in ("Total analysis time", "Total elapsed time", "Transient timepoints"):
        assert len(re.findall(rf"^{line} .*= ", log, re.MULTILINE)) == 1, line
    assert log.count("Doing analysis") == 1


def test_raw_named_like_its_deck_is_kept(rc_run):
    # It holds only the traces that the control section wrote. -r once deleted it.
    traces = spice.read_traces(rc_run.raw)
    assert sorted(traces) == ["v(mid)", "v(out)"]

    # 2.2 V through 1.67 kohm into 1 nF, six time constants after the step
    assert traces["v(out)"][-1] == pytest.approx(2.2 * (1 - math.exp(-6)), rel=1e-3)


# error lines
@pytest.mark.parametrize("line, printed", [
    ("nosuchcommand 1 2", "no such command available"),
    ("let doubled = nosuchvector * 2", "nosuchvector is not available"),
    ("meas tran late when v(out)=5 rise=1", "Error: measure  late"),
    ("write missing.raw v(nowhere)", "nowhere is not available"),
    ("print nowhere", "nowhere is not available"),
    ("let ratio = 1/0", "Error: argument out of range"),
], ids=["unknown_command", "undefined_vector", "failed_meas", "write_missing", "print_missing", "divide"])
def test_control_error_fails_the_run(rc_deck, tmp_path, line, printed):
    deck = rc_deck.replace("rusage all", f"{line}\nrusage all")
    with pytest.raises(SpiceError, match=rf"ngspice error in broken: '[^']*{re.escape(printed)}"):
        spice.run_decks({"broken": deck}, tmp_path, workers=1)
    assert (tmp_path / "worker0" / "broken.log").is_file()


def test_error_in_title_and_figure_names_passes(rc_deck, tmp_path):
    deck = rc_deck.replace("* rc divider", "* error budget of an rc divider")
    deck = deck.replace("rusage all", "let level_error = v(out)[0]\nprint level_error\n"
                                      "echo \"rebuild_error_lsb = 0.01\"\nrusage all")
    run = spice.run_decks({"error_budget": deck}, tmp_path / "error", workers=1)["error_budget"]
    assert run.values("level_error", "rebuild_error_lsb") == {"level_error": 0.0, "rebuild_error_lsb": 0.01}


def test_batch_helper_fails_on_a_control_error(rc_deck, tmp_path, ngspice_batch):
    (tmp_path / "clean.cir").write_text(rc_deck)
    ngspice_batch(tmp_path / "clean.cir")
    (tmp_path / "broken.cir").write_text(rc_deck.replace("rusage all", "nosuchcommand\nrusage all"))
    with pytest.raises(SpiceError, match="ngspice error in broken: 'nosuchcommand: no such command available"):
        ngspice_batch(tmp_path / "broken.cir")


@pytest.mark.parametrize("text, found", [
    ("Error: RHS \"nosuchvector * 2\" invalid\n", 1),
    ("PPerror: syntax error in line segment\n", 1),
    ("Error during 'write': no writable vector found.\n", 1),
    (" meas tran late when v(out)=5 rise=1 failed!\n", 1),
    ("ERROR: fatal error in ngspice, exit(1)\n", 1),
    ('doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1.25e-20: trouble with node "iref"\n', 1),
    ("tran simulation(s) aborted\n", 1),
    ("Message: d_cosim failed to load simulation binary build/rtl/dac8_decoder.so\n", 1),
    ("Circuit: * error budget\n", 0),
    ("inl_error_lsb = 0.2\n", 0),
    ('binary raw file "/tmp/error/worker0/x.raw"\n', 0),
    ("Note: Dynamic gmin stepping completed\n", 0),
], ids=["rhs", "parser", "write", "meas", "fatal", "timestep", "aborted", "d_cosim", "title", "figure", "file_name",
        "note"])
def test_error_lines(text, found):
    assert len(spice.error_lines(text)) == found
