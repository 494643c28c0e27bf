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
