import os
from pathlib import Path

import numpy as np
import pytest

from monotrim import kit as kits
from monotrim import measure, spice

ROOT = Path(__file__).resolve().parent.parent
BLOCK = (ROOT / "netlist" / "dac8.spice").read_text()
MSB = (ROOT / "netlist" / "dac8_msb.spice").read_text()

CORNERS = ["tt", "ss_hot", "ff_cold", "sf", "fs"]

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


def operating_deck(corner, codes):
    """dac8 with its switch lines held by DC sources at each code, and one .op a code."""
    process, vdd, temp = corner
    ports = " ".join([f"vt{j}" for j in range(15)] + [f"vb{i}" for i in range(4)])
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
                  f"print level_{code} supply_{code} load_{code} reference_{code}"]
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
            names = [f"{kind}_{code}" for code in codes for kind in ("level", "supply", "load", "reference")]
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


def test_reference_carries_sixteen_units(operating_tt, msb_unit_ua):
    # design review R3: REF takes the whole current of the reference cell at every code
    for code in measure.isolating_codes():
        assert operating_tt[f"reference_{code}"] == pytest.approx(16 * msb_unit_ua * 1e-6, rel=1e-3), code


def test_rebuild_against_the_staircase(static_tt, staircase_tt):
    output, _ = static_tt
    transfer = measure.rebuild(output)
    transfer[-1] = output[255]
    rebuilt_inl, rebuilt_dnl = measure.endpoint_linearity(transfer)
    inl, dnl = measure.endpoint_linearity(staircase_tt)
    assert np.max(np.abs(rebuilt_inl - inl)) <= STAIRCASE_TOLERANCE_LSB
    assert np.max(np.abs(rebuilt_dnl - dnl)) <= STAIRCASE_TOLERANCE_LSB


def test_cells_against_the_msb_cell_bench(static_tt, msb_unit_ua):
    # A cell's current moves 2 x 500 ohm of differential output, since it leaves one load for the other.
    output, _ = static_tt
    lsb = lsb_of(output)
    assert lsb == pytest.approx(1000 * msb_unit_ua * 1e-6, rel=1e-3)
    for line, (on, off) in measure.cells().items():
        weight = 16 if line.startswith("t") else 2 ** int(line[1:])
        current_ua = (output[off] - output[on]) / 1000 * 1e6
        assert abs(current_ua - weight * msb_unit_ua) * 1000 * 1e-6 <= CELL_TOLERANCE_LSB * lsb, line


def test_supply_against_the_sum_of_its_branches(static_tt, operating_tt, msb_unit_ua):
    # design review O2: loads, reference cell, IREF and the two bias branches of one unit each
    _, supply = static_tt
    hand = (255 + 16 + 2) * msb_unit_ua * 1e-6 + 16e-6
    assert supply[0] == pytest.approx(hand, rel=1e-3)
    branches = operating_tt["load_0"] + operating_tt["reference_0"] + 16e-6
    assert operating_tt["supply_0"] - branches == pytest.approx(2 * msb_unit_ua * 1e-6, rel=0.1)
    assert supply[0] == pytest.approx(operating_tt["supply_0"], rel=1e-5)
