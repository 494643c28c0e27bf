import json
from pathlib import Path

import pytest

from monotrim import kit as kits
from monotrim import sizing, spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = (ROOT / "netlist" / "dac8_msb.spice").read_text()
DESIGN = json.loads((ROOT / "design" / "dac8.json").read_text())

# 255 units of 4 uA into 500 ohm
SWING_V = 255 * 4e-6 * 500
ROUT_TOLERANCE = 0.02

# trim codes of the benches: 8 for the cell bench, 15 for headroom, where X sits lowest
BENCH_TRIM_CODE = 8
HEADROOM_TRIM_CODE = 15


def operating_point(corner, levels, probes, code=BENCH_TRIM_CODE):
    """A deck of our own: dac8_msb with OUTP on at a trim code, one .op for each OUTP level below VDD.

    The figures are printed with 12 digits, because echo keeps only six and the output
    current moves by about 1 nA in 64 uA over the swing.
    """
    lines = ["* dac8_msb operating points", f".lib cornerMOShv.lib {kits.corner_section(corner.process)}",
             f".temp {corner.temp}", NETLIST, f"VDD VDD 0 {corner.vdd}", "IREF VDD IREF 16u",
             f"Xdut VDD 0 IREF OUTP OUTN VDD 0 {sizing.trim_ports(code)} dac8_msb",
             "VOUT VDD OUTP 0", "VN VDD OUTN 0", ".control", "set numdgt = 12"]
    for index, level in enumerate(levels):
        lines += [f"alter VOUT dc = {level}", "op", f"let current_{index} = i(VOUT)", f"print current_{index}"]
        for name, probe in probes.items():
            lines += [f"let {name}_{index} = {probe}", f"print {name}_{index}"]
    return "\n".join(lines + [".endc", ".end", ""])


@pytest.fixture(scope="module")
def cell_bench(bench_deck, tmp_path_factory):
    def run(change=None):
        deck = bench_deck("cell.sp", NETLIST, "tt")
        if change:
            assert change[0] in deck
            deck = deck.replace(*change)
        folder = tmp_path_factory.mktemp("cell")
        return spice.run_decks({"cell": deck}, folder, workers=1)["cell"].values("rout_unit_mohm")["rout_unit_mohm"]

    return run


@pytest.fixture(scope="module")
def second_rout(corners, tmp_path_factory):
    # Its own output levels, centred on the bench's swing, at the top, the middle and the bottom
    levels = (0, SWING_V / 2, SWING_V)
    deck = operating_point(corners["tt"], levels, {})
    run = spice.run_decks({"rout": deck}, tmp_path_factory.mktemp("rout"), workers=1)["rout"]
    currents = run.values(*(f"current_{index}" for index in range(3)))
    top, middle, bottom = (currents[f"current_{index}"] for index in range(3))
    return middle / ((top - bottom) / SWING_V) / 4e-6 / 1e6


def test_rout_against_a_second_simulation(cell_bench, second_rout):
    assert second_rout > 82
    assert cell_bench() == pytest.approx(second_rout, rel=ROUT_TOLERANCE)


def test_halved_rout_sweep_is_caught(cell_bench, second_rout):
    # A sweep over half the swing that still divides by the whole one doubles the bench's figure.
    rout = cell_bench(("dc VOUTP 0 0.51 0.255", "dc VOUTP 0 0.255 0.1275"))
    assert rout != pytest.approx(second_rout, rel=ROUT_TOLERANCE)


@pytest.fixture(scope="module")
def headroom_point(corners, tmp_path_factory):
    probes = {}
    for device in ("xm1a", "xm2", "xsp"):
        for quantity in ("vdss", "vds", "vgs", "vth", "gm", "gmb"):
            probes[f"{device}_{quantity}"] = f"@n.xdut.xcell.{device}.nsg13_hv_nmos[{quantity}]"
    deck = operating_point(corners["tt"], (SWING_V,), probes, HEADROOM_TRIM_CODE)
    run = spice.run_decks({"headroom": deck}, tmp_path_factory.mktemp("headroom"), workers=1)["headroom"]
    return run.values(*(f"{name}_0" for name in probes))


@pytest.mark.parametrize("device, margin", [("xm1a", "m1_margin_v"), ("xm2", "m2_margin_v"), ("xsp", "switch_margin_v")])
def test_headroom_margin_against_an_operating_point(headroom_point, device, margin):
    # The sizing's margin at tt is the drain-source voltage above the model's saturation voltage.
    vds, vdss = headroom_point[f"{device}_vds_0"], headroom_point[f"{device}_vdss_0"]
    assert DESIGN["operating_points"]["tt"][margin] == pytest.approx(vds - vdss, abs=2e-3)


@pytest.mark.parametrize("device, margin", [("xm1a", "m1_margin_v"), ("xm2", "m2_margin_v"), ("xsp", "switch_margin_v")])
def test_headroom_margin_against_hand_saturation_voltage(headroom_point, device, margin):
    # Square law with the body factor n = 1 + gmb / gm: saturation at (VGS - VT) / n. At the overdrives of
    # 0.45 V to 0.8 V here PSP puts vdss 30 to 60 mV under it, so 70 mV holds the two together and still
    # fails a margin that is doubled or taken from the wrong node. Without n the hand figure put M1 in triode.
    point = {quantity: headroom_point[f"{device}_{quantity}_0"] for quantity in ("vds", "vgs", "vth", "gm", "gmb")}
    hand = point["vds"] - (point["vgs"] - point["vth"]) / (1 + point["gmb"] / point["gm"])
    assert DESIGN["operating_points"]["tt"][margin] == pytest.approx(hand, abs=0.07)
