import json
import os
from pathlib import Path

import numpy as np
import pytest

from monotrim import kit as kits
from monotrim import measure, sizing, spice

ROOT = Path(__file__).resolve().parent.parent
BLOCK = (ROOT / "netlist" / "dac8.spice").read_text()
MSB = (ROOT / "netlist" / "dac8_msb.spice").read_text()
DESIGN = json.loads((ROOT / "design" / "dac8.json").read_text())

CORNERS = ["tt", "ss_hot", "ff_cold", "sf", "fs"]
THERMOMETER_CELLS = 15
# every MSB cell's trim at code 8, as benches/dac8_bench.inc holds it
TRIM_CODE = 8

# trim of the design, in uA
UNIT_UA = DESIGN["dac"]["unit_current_ua"]
STEP_UA = DESIGN["trim"]["window"]["step_ua"]
PUSH_STEPS = DESIGN["trim"]["push_steps"]
# one finger of the trim diode for every step
TRIM_BIAS_STEPS = DESIGN["devices"]["trim_diode"]["ng"]

# At code 8 an MSB cell carries half a step above the middle of its window. The sizing puts that middle
# centre_tt_tiles_lsb above the cell's four tiles at code 15, so the cell bench less this is 16 units.
TRIM_AT_CODE_8_UA = STEP_UA / 2 + DESIGN["trim"]["simulated"]["centre_tt_tiles_lsb"] * UNIT_UA

# Beside the loads, REF and IREF, the supply feeds the bias's two units, 4 percent heavy since XMR has no
# cascode, and the trim. 5 percent still fails a missing trim bias, which is 6 percent of the rest.
BRANCH_TOLERANCE = 0.05

# A rebuilt code draws on up to six levels, L(16 u) once, the four binary levels once and L(0) four
# times, and the staircase on one. With each level off by up to 0.004 LSB and the errors independent,
# the rebuilt INL differs from the staircase's by sqrt(1 + 4 + 16 + 1) 0.004 = 0.019 LSB at one sigma of
# the bound, which we round to 0.02 LSB.
STAIRCASE_TOLERANCE_LSB = 0.02

# A cell is the difference of two levels, 0.008 LSB of level error at most, and in the block it sees
# other output levels than the dac8_msb cell bench. With the MSB cascode on the binary cells the
# segment was 0.058 LSB heavy (design review C3), about 0.03 LSB of it on the 8-unit cell, so the
# tolerance sits between the two.
CELL_TOLERANCE_LSB = 0.02


def deck_text(bench, corner, netlist=BLOCK, root=ROOT):
    """A bench as signoff runs it: the shared part read in, models, corner and cell added."""
    process, vdd, temp = corner
    text = (root / "benches" / bench).read_text()
    text = text.replace(".include dac8_bench.inc", (root / "benches" / "dac8_bench.inc").read_text())
    title, rest = text.replace("$ROOT", str(root)).split("\n", 1)
    return "\n".join([title, f".lib cornerMOShv.lib {kits.corner_section(process)}", f".temp {temp}",
                      f".param vdd={vdd}", netlist, rest])


def run_bench(folder, name, text):
    """One batch run without -r, which would run the control section's transient a second time.

    A run that aborts, fails to load the decoder or prints an error fails in spice.run_batch.
    """
    folder = Path(folder)
    spice.prepare_worker(folder, kits.get_kit())
    (folder / f"{name}.cir").write_text(text)
    spice.run_batch(folder / f"{name}.cir", timeout=1800)
    return folder


def levels(folder, raw, codes):
    previous = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = str(folder)
    try:
        return measure.bench_levels(raw, ROOT / "benches" / codes)
    finally:
        if previous is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = previous


def trim_nets(code=TRIM_CODE):
    """dac8's trim ports for every MSB cell at one code, the bits of all cells first, then their complements."""
    nets = sizing.trim_ports(code).split()
    return " ".join(nets[:4] * THERMOMETER_CELLS + nets[4:] * THERMOMETER_CELLS)


def device_ids(path):
    """A device's drain current, as the control section reads it after an operating point."""
    model = "nsg13_hv_pmos" if path.endswith("xmtp") else "nsg13_hv_nmos"
    return f"abs(@n.xdut.{path}.{model}[ids])"


# What the trim draws from VDD beside the loads at code 8: the trim diode's feed, and in each MSB cell the
# push and the sources of 1, 2 and 4 steps, which run into VDD.
TRIM_DRAW = " + ".join([device_ids("xbias.xmtd")] + [device_ids(f"xmsb{cell}.{device}")
                                                       for cell in range(THERMOMETER_CELLS)
                                                       for device in ("xmtp", "xmt1", "xmt2", "xmt4")])
# the tiles of MSB cell 0, and what its trim adds to them through its cascode at code 8
TILES = " + ".join(device_ids(f"xmsb0.xm1{tile}") for tile in "abcd")
TRIM_INTO_CELL = f"{device_ids('xmsb0.xmt8')} - {device_ids('xmsb0.xmtp')}"
OPERATING_KINDS = ("level", "supply", "load", "reference", "tiles", "trim_in", "trim_draw")


def operating_deck(corner, codes):
    """dac8 with its switch lines held by DC sources at each code, and one .op a code."""
    process, vdd, temp = corner
    ports = " ".join([f"vt{j}" for j in range(15)] + [f"vb{i}" for i in range(4)] + [trim_nets()])
    lines = ["* dac8 operating points", f".lib cornerMOShv.lib {kits.corner_section(process)}", f".temp {temp}",
             BLOCK, f"VDD VDD 0 {vdd}", "IREF VDD IREF 16u", f"Xdut VDD 0 IREF OUTP OUTN REF {ports} dac8",
             "RP VDD OUTP 500", "RN VDD OUTN 500", "RREF VDD REF 500"]
    lines += [f"Vt{j} vt{j} 0 0" for j in range(15)] + [f"Vb{i} vb{i} 0 0" for i in range(4)]
    lines += [".control", "option reltol = 1e-6", "set numdgt = 12"]
    for code in codes:
        on = measure.lines(code)
        lines += [f"alter V{line} dc = {vdd if line in on else 0}" for line in [f"t{j}" for j in range(15)] + [f"b{i}" for i in range(4)]]
        lines += ["op", f"let level_{code} = v(outp) - v(outn)", f"let supply_{code} = -i(vdd)",
                  f"let load_{code} = (2 * {vdd} - v(outp) - v(outn)) / 500", f"let reference_{code} = ({vdd} - v(ref)) / 500",
                  f"let tiles_{code} = {TILES}", f"let trim_in_{code} = {TRIM_INTO_CELL}",
                  f"let trim_draw_{code} = {TRIM_DRAW}",
                  "print " + " ".join(f"{kind}_{code}" for kind in OPERATING_KINDS)]
    return "\n".join(lines + [".endc", ".end", ""])


@pytest.fixture(scope="module")
def static_at(corners, tmp_path_factory):
    """Levels and supply of the static bench at a corner, run once a module."""
    found = {}

    def run(corner):
        if corner not in found:
            folder = tmp_path_factory.mktemp(f"static_{corner}")
            run_bench(folder, "static", deck_text("static.sp", corners[corner]))
            found[corner] = levels(folder, "static.raw", "static_codes.txt")
        return found[corner]

    return run


@pytest.fixture(scope="module")
def operating_at(corners, tmp_path_factory):
    """Operating points of the block at the 21 codes of the static bench."""
    found = {}

    def run(corner):
        if corner not in found:
            codes = measure.isolating_codes()
            folder = tmp_path_factory.mktemp(f"operating_{corner}")
            deck = operating_deck(corners[corner], codes)
            names = [f"{kind}_{code}" for code in codes for kind in OPERATING_KINDS]
            found[corner] = spice.run_decks({"operating": deck}, folder, workers=1)["operating"].values(*names)
        return found[corner]

    return run


@pytest.fixture(scope="module")
def static_tt(static_at):
    return static_at("tt")


@pytest.fixture(scope="module")
def operating_tt(operating_at):
    return operating_at("tt")


@pytest.fixture(scope="module")
def staircase_tt(corners, tmp_path_factory):
    folder = run_bench(tmp_path_factory.mktemp("staircase"), "staircase", deck_text("staircase.sp", corners["tt"]))
    output, _ = levels(folder, "staircase.raw", "staircase_codes.txt")
    return np.array([output[code] for code in range(256)])


@pytest.fixture(scope="module")
def msb_unit_ua(bench_deck, tmp_path_factory):
    run = spice.run_decks({"cell": bench_deck("cell.sp", MSB, "tt")}, tmp_path_factory.mktemp("cell"), workers=1)["cell"]
    return run.values("unit_ua")["unit_ua"]


@pytest.fixture(scope="module")
def unit_ua(msb_unit_ua):
    """The unit without the trim: the MSB cell of the bench, at code 8, less its trim over 16."""
    return msb_unit_ua - TRIM_AT_CODE_8_UA / 16


def full_scale_ua(msb_unit_ua, unit_ua):
    """Current of full scale: the MSB cells with their trim at code 8, as in the cell bench, and 15 units."""
    return THERMOMETER_CELLS * 16 * msb_unit_ua + 15 * unit_ua


def trim_supply_ua():
    """The trim's draw from VDD at code 8: its bias, and in each MSB cell the push and the 7 steps steered to VDD."""
    return (TRIM_BIAS_STEPS + THERMOMETER_CELLS * (PUSH_STEPS + 7)) * STEP_UA


def lsb_of(output):
    return abs(output[255] - output[0]) / 255


@pytest.mark.parametrize("corner", CORNERS)
def test_levels_against_operating_points(static_at, operating_at, corner):
    output, _ = static_at(corner)
    points = operating_at(corner)
    errors = measure.level_errors(output, {code: points[f"level_{code}"] for code in measure.isolating_codes()})
    worst = max(errors, key=errors.get)
    assert len(errors) == 21
    assert errors[worst] <= measure.LEVEL_ERROR_LSB, f"code {worst} is {errors[worst]:.4f} LSB off"


def test_reference_carries_sixteen_units(operating_tt):
    # design review R3: REF takes the whole current of the reference cell at every code, as much as the
    # 16 units of an MSB cell's tiles
    for code in measure.isolating_codes():
        assert operating_tt[f"reference_{code}"] == pytest.approx(operating_tt[f"tiles_{code}"], rel=1e-3), code


def test_rebuild_against_the_staircase(static_tt, staircase_tt):
    output, _ = static_tt
    transfer = measure.rebuild(output)
    transfer[-1] = output[255]
    rebuilt_inl, rebuilt_dnl = measure.endpoint_linearity(transfer)
    inl, dnl = measure.endpoint_linearity(staircase_tt)
    assert np.max(np.abs(rebuilt_inl - inl)) <= STAIRCASE_TOLERANCE_LSB
    assert np.max(np.abs(rebuilt_dnl - dnl)) <= STAIRCASE_TOLERANCE_LSB


def test_cells_against_the_msb_cell_bench(static_tt, msb_unit_ua, unit_ua):
    # A cell's current moves 2 x 500 ohm of differential output, since it leaves one load for the other.
    # An MSB cell carries its trim at code 8 as in the bench, a binary cell the unit without it.
    output, _ = static_tt
    lsb = lsb_of(output)
    assert lsb == pytest.approx(1000 * full_scale_ua(msb_unit_ua, unit_ua) / 255 * 1e-6, rel=1e-3)
    for line, (on, off) in measure.cells().items():
        expected_ua = 16 * msb_unit_ua if line.startswith("t") else 2 ** int(line[1:]) * unit_ua
        current_ua = (output[off] - output[on]) / 1000 * 1e6
        assert abs(current_ua - expected_ua) * 1000 * 1e-6 <= CELL_TOLERANCE_LSB * lsb, line


def test_supply_against_the_sum_of_its_branches(static_tt, operating_tt, msb_unit_ua, unit_ua):
    # design review O2: loads, reference cell, IREF, the two bias branches of one unit each, and the trim's
    # draw beside the loads, read from its devices in the operating point
    _, supply = static_tt
    trim_ua = operating_tt["trim_draw_0"] * 1e6
    hand = (full_scale_ua(msb_unit_ua, unit_ua) + (16 + 2) * unit_ua + 16 + trim_ua) * 1e-6
    assert supply[0] == pytest.approx(hand, rel=1e-3)
    assert trim_ua == pytest.approx(trim_supply_ua(), rel=0.05)
    branches = operating_tt["load_0"] + operating_tt["reference_0"] + 16e-6
    rest = (2 * unit_ua + trim_ua) * 1e-6
    assert operating_tt["supply_0"] - branches == pytest.approx(rest, rel=BRANCH_TOLERANCE)
    assert supply[0] == pytest.approx(operating_tt["supply_0"], rel=1e-5)
