import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from monotrim import spice

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dac8_decoder.v"
TESTBENCH = ROOT / "tests" / "decoder_tb.v"
FIXTURES = ROOT / "tests" / "fixtures"
LECTURE_TABLE = FIXTURES / "lecture_thermometer_3bit.txt"
SWAP = ROOT / "tests" / "faults" / "decoder_swap.patch"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import cost  # noqa: E402

LOAD_FAILURE = "d_cosim failed to load simulation binary"
CODES = 256
# our own budget for the decoder alone, so that the static bench can carry it
TIMEPOINTS_PER_CODE = 20


class DecoderError(RuntimeError):
    pass


# expected pattern
def expected(code, m=4, b=4):
    """Thermometer and binary lines as Icarus prints them, highest line first."""
    upper, lower = code >> b, code & ((1 << b) - 1)
    thermometer = "".join("1" if upper > line else "0" for line in reversed(range((1 << m) - 1)))
    return thermometer, format(lower, f"0{b}b")


def swapped_codes():
    """Codes at which b[3] and t[7] differ, so that swapping them shows."""
    return [code for code in range(CODES) if (code >= 128) != bool(code & 8)]


# Icarus runs
def compile_testbench(rtl, folder, m=4, b=4):
    """The bench and the decoder in Icarus, where any warning fails as an error does."""
    program = Path(folder) / f"decoder_tb_{m}_{b}.vvp"
    command = ["iverilog", "-g2005", "-Wall", f"-Pdecoder_tb.M={m}", f"-Pdecoder_tb.B={b}",
               "-o", str(program), str(TESTBENCH), str(rtl)]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=60)
    if compiled.returncode != 0 or compiled.stdout or compiled.stderr:
        raise DecoderError(f"iverilog M={m} B={b}: exit {compiled.returncode}\n{compiled.stdout}{compiled.stderr}")
    return program


def icarus(rtl, folder, m=4, b=4):
    program = compile_testbench(rtl, folder, m, b)
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=120)
    if run.returncode != 0 or run.stderr:
        raise DecoderError(f"vvp M={m} B={b}: exit {run.returncode}\n{run.stderr}")
    return run.stdout


@dataclass
class Record:
    edges: set = field(default_factory=set)
    resets_low: set = field(default_factory=set)
    changes: list = field(default_factory=list)
    codes: dict = field(default_factory=dict)
    resets: list = field(default_factory=list)


def read_record(text, m=4, b=4):
    """What the Icarus bench printed. Every line must parse, and every code must be there once."""
    lines = f"[01]{{{(1 << m) - 1}}}", f"[01]{{{b}}}"
    patterns = {
        "edge": re.compile(r"edge (\d+)"),
        "reset_low": re.compile(r"reset_low (\d+)"),
        "change": re.compile(rf"change (\d+) ({lines[0]}) ({lines[1]})"),
        "code": re.compile(rf"code (\d+) ({lines[0]}) ({lines[1]})"),
        "reset": re.compile(rf"reset ({lines[0]}) ({lines[1]})"),
        "done": re.compile(r"done"),
    }
    record, finished = Record(), False
    for number, line in enumerate(text.splitlines(), 1):
        kind = line.split(" ", 1)[0]
        found = patterns[kind].fullmatch(line) if kind in patterns else None
        if found is None or finished:
            raise DecoderError(f"Icarus output line {number} not understood: {line!r}")
        if kind == "edge":
            record.edges.add(int(found[1]))
        elif kind == "reset_low":
            record.resets_low.add(int(found[1]))
        elif kind == "change":
            record.changes.append((int(found[1]), found[2], found[3]))
        elif kind == "code":
            code = int(found[1])
            if code in record.codes:
                raise DecoderError(f"Icarus output line {number}: code {code} printed twice")
            record.codes[code] = (found[2], found[3])
        elif kind == "reset":
            record.resets.append((found[1], found[2]))
        else:
            finished = True
    if not finished:
        raise DecoderError("Icarus output ends before the bench's last line")
    if sorted(record.codes) != list(range(1 << (m + b))):
        raise DecoderError(f"Icarus output holds {len(record.codes)} codes, not each of {1 << (m + b)}")
    if not record.resets:
        raise DecoderError("Icarus output holds no reset state")
    return record


def wrong_codes(record, m=4, b=4):
    return [code for code, lines in sorted(record.codes.items()) if lines != expected(code, m, b)]


def changes_off_the_edge(record):
    """Output changes at times that are neither a rising clock edge nor the fall of rst_n."""
    return [time for time, _, _ in record.changes if time not in record.edges | record.resets_low]


def read_lecture_table(path):
    """Rows of the lecture's 3-bit table as (code, [T1 .. T7])."""
    if not Path(path).is_file():
        raise DecoderError(f"lecture table not found: {path}")
    header = "A B C T1 T2 T3 T4 T5 T6 T7".split()
    rows = []
    seen_header = False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if not seen_header:
            if fields != header:
                raise DecoderError(f"{path} line {number}: header {fields}, expected {header}")
            seen_header = True
            continue
        if len(fields) != len(header):
            raise DecoderError(f"{path} line {number}: {len(fields)} columns, expected {len(header)}")
        if any(value not in ("0", "1") for value in fields):
            raise DecoderError(f"{path} line {number}: a column is not 0 or 1")
        bits = [int(value) for value in fields]
        rows.append((bits[0] * 4 + bits[1] * 2 + bits[2], bits[3:]))
    if sorted(code for code, _ in rows) != list(range(8)):
        raise DecoderError(f"{path}: the codes are not 000 to 111 once each")
    return rows


def patched_copy(folder):
    """A copy of what make rtl and the bench need, with the swap fault applied."""
    copy = Path(folder) / "swapped"
    copy.mkdir()
    shutil.copy(ROOT / "Makefile", copy)
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "benches", copy / "benches")
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(SWAP)], check=True, timeout=60)
    return copy


# synthesis
def synthesis_cells(rtl, folder):
    report = Path(folder) / "stat.json"
    script = f"read_slang {rtl}; synth -top dac8_decoder; tee -q -o {report} stat -json"
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not report.is_file():
        raise DecoderError(f"yosys: exit {done.returncode}\n{done.stdout}{done.stderr}")
    return json.loads(report.read_text())["design"]["num_cells_by_type"]


def synthesis_faults(cells, flops):
    """What keeps the mapped decoder from being one register and gates."""
    faults = [f"latch {name}" for name in cells if "LATCH" in name.upper() or name.startswith("$_SR_")]
    registers = {name: count for name, count in cells.items() if "DFF" in name.upper()}
    if registers != {"$_DFF_PN0_": flops}:
        faults.append(f"registers {registers}, expected {flops} flops reset low to 0")
    return faults


# d_cosim bench
@pytest.fixture(scope="module")
def library():
    """The decoder library that make build leaves, made here when pytest runs on its own."""
    subprocess.run(["make", "-s", "rtl"], cwd=ROOT, check=True, timeout=600)
    return ROOT / "build" / "rtl" / "dac8_decoder.so"


def run_decoder_bench(root, folder, vdd):
    """One batch run in its own folder. It returns the log.

    We call ngspice without -r here, because a batch run that writes a raw file runs the
    control section's transient a second time, and its cost report would then count twice.
    """
    text = (ROOT / "benches" / "decoder.sp").read_text().replace("$ROOT", str(root))
    title, rest = text.split("\n", 1)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / "decoder.cir", folder / "decoder.log"
    deck.write_text(f"{title}\n.param vdd={vdd}\n{rest}")
    done = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder, capture_output=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=300)
    if done.returncode != 0:
        raise DecoderError(f"ngspice exit {done.returncode} on {deck}, see {log}")
    return log


def bench_mismatches(log_text):
    """The bench's mismatch count. ngspice exits 0 when d_cosim cannot load its library, so the log decides."""
    if LOAD_FAILURE in log_text:
        raise DecoderError(f"the decoder bench ran without its library: {LOAD_FAILURE}")
    errors = spice.error_lines(log_text)
    if errors:
        raise DecoderError(f"the decoder bench printed an error: {errors[0]}")
    try:
        count = spice.parse_values(log_text, ["mismatches"])["mismatches"]
    except spice.SpiceError as error:
        raise DecoderError(str(error)) from None
    if count != int(count) or not 0 <= count <= CODES:
        raise DecoderError(f"mismatch count {count} is not a count of {CODES} codes")
    return int(count)


# model
def test_hand_case_0x5a():
    # upper nibble 5 turns on lines 0 to 4, lower nibble 1010 passes through
    assert expected(0x5A) == ("000000000011111", "1010")


def test_model_at_the_ends_and_a_carry():
    assert expected(0) == ("0" * 15, "0000")
    assert expected(255) == ("1" * 15, "1111")
    assert expected(0x0F) == ("0" * 15, "1111")
    assert expected(0x10) == ("0" * 14 + "1", "0000")


# Icarus, dac8
@pytest.fixture(scope="module")
def dac8_record(tmp_path_factory):
    return read_record(icarus(RTL, tmp_path_factory.mktemp("icarus")))


def test_every_code_of_dac8(dac8_record):
    assert wrong_codes(dac8_record) == []


def test_outputs_change_only_on_the_clock_edge(dac8_record):
    # Codes change on the falling edge, so a decoder that is not registered changes there.
    assert len(dac8_record.changes) > CODES / 2
    assert changes_off_the_edge(dac8_record) == []


def test_reset_state_is_every_line_low(dac8_record):
    # once with every code bit high across two edges, once between edges after code 255
    assert dac8_record.resets == [("0" * 15, "0000")] * 2


# Icarus, lecture table
def test_lecture_table_against_the_decoder_at_three_bits(tmp_path):
    rows = read_lecture_table(LECTURE_TABLE)
    record = read_record(icarus(RTL, tmp_path, m=3, b=1), m=3, b=1)
    table = dict(rows)

    # The lecture's T1 is our t[0]. The one binary line is left out of the comparison.
    for code, (thermometer, _) in record.codes.items():
        lines = [int(value) for value in reversed(thermometer)]
        assert lines == table[code >> 1], f"code {code}"
    assert wrong_codes(record, m=3, b=1) == []


def test_lecture_table_reads_as_a_thermometer():
    # The fixture itself, so that a wrong extraction cannot pass with a wrong decoder.
    for code, lines in read_lecture_table(LECTURE_TABLE):
        assert lines == [1 if code > line else 0 for line in range(7)]


def test_lecture_table_extraction_repeats():
    done = subprocess.run(["awk", "-f", str(FIXTURES / "lecture_thermometer_3bit.awk"),
                           str(FIXTURES / "lecture_switching_function_slide.txt")], capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout == LECTURE_TABLE.read_text()


def test_lecture_table_extraction_of_a_cut_slide_fails(tmp_path):
    # the slide without its last column and equations
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join((FIXTURES / "lecture_switching_function_slide.txt").read_text().splitlines()[:60]) + "\n")
    done = subprocess.run(["awk", "-f", str(FIXTURES / "lecture_thermometer_3bit.awk"), str(cut)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "table not found whole" in done.stderr


def test_lecture_table_with_a_short_row_refused():
    with pytest.raises(DecoderError, match=r"line 5: 9 columns, expected 10"):
        read_lecture_table(CASES / "lecture_thermometer_short_row.txt")


def test_lecture_table_missing_refused(tmp_path):
    with pytest.raises(DecoderError, match="not found"):
        read_lecture_table(tmp_path / "absent.txt")


def test_lecture_table_without_its_header_refused(tmp_path):
    table = tmp_path / "headless.txt"
    table.write_text("\n".join(LECTURE_TABLE.read_text().splitlines()[2:]) + "\n")
    with pytest.raises(DecoderError, match="header"):
        read_lecture_table(table)


# Icarus, planted fault
def test_swap_fault_fails_on_the_codes_whose_weight_moved(tmp_path):
    copy = patched_copy(tmp_path)
    record = read_record(icarus(copy / "rtl" / "dac8_decoder.v", tmp_path))
    assert wrong_codes(record) == swapped_codes()
    assert len(swapped_codes()) == 128


# Icarus output reader
def test_record_with_a_code_left_out_refused(dac8_record):
    text = "\n".join(line for line in _printed(dac8_record) if not line.startswith("code 17 "))
    with pytest.raises(DecoderError, match="255 codes"):
        read_record(text)


def test_record_with_an_unknown_line_refused(dac8_record):
    lines = _printed(dac8_record)
    lines.insert(3, "code 3 00000000000000x 0011")
    with pytest.raises(DecoderError, match="line 4 not understood"):
        read_record("\n".join(lines))


def test_record_cut_short_refused(dac8_record):
    with pytest.raises(DecoderError, match="ends before"):
        read_record("\n".join(_printed(dac8_record)[:-1]))


def test_change_between_edges_found():
    record = read_record("\n".join([
        "edge 50000", "reset_low 10000", "change 10000 000 0", "reset 000 0",
        "change 50000 001 1", "code 0 001 0", "change 120000 000 0", "code 1 000 1",
        "code 2 001 0", "code 3 001 1", "code 4 011 0", "code 5 011 0", "code 6 111 0", "code 7 111 1",
        "done",
    ]), m=2, b=1)
    assert changes_off_the_edge(record) == [120000]
    assert wrong_codes(record, m=2, b=1) == [0, 5]


def _printed(record):
    """The record written back in the bench's own format, in a valid order."""
    lines = [f"edge {time}" for time in sorted(record.edges)]
    lines += [f"reset_low {time}" for time in sorted(record.resets_low)]
    lines += [f"change {time} {t} {b}" for time, t, b in record.changes]
    lines += [f"reset {t} {b}" for t, b in record.resets]
    lines += [f"code {code} {t} {b}" for code, (t, b) in sorted(record.codes.items())]
    return lines + ["done"]


# parameters and tools
@pytest.mark.parametrize("m, b", [(4, 9), (4, 0), (9, 4), (0, 4)], ids=["B9", "B0", "M9", "M0"])
def test_parameter_outside_its_range_refused(tmp_path, m, b):
    name = "B" if b in (0, 9) else "M"
    with pytest.raises(DecoderError, match=f"parameter_{name}_outside_1_to_8"):
        icarus(RTL, tmp_path, m=m, b=b)


@pytest.mark.parametrize("m, b", [(8, 8), (1, 1)], ids=["largest", "smallest"])
def test_parameters_at_their_bounds_compile(tmp_path, m, b):
    assert compile_testbench(RTL, tmp_path, m, b).is_file()


def test_verilator_refuses_b_above_8():
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "-GB=9", str(RTL)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "dac8_decoder_parameter_B_outside_1_to_8" in done.stderr


def test_verilator_reads_without_warnings():
    done = subprocess.run(["verilator", "--lint-only", "-Wall", str(RTL)], capture_output=True, text=True)
    assert done.returncode == 0
    assert "%Warning" not in done.stdout + done.stderr


def test_yosys_maps_to_one_register_and_gates(tmp_path):
    cells = synthesis_cells(RTL, tmp_path)
    assert synthesis_faults(cells, flops=19) == []
    assert set(cells) <= {"$_DFF_PN0_", "$_AND_", "$_OR_", "$_NOT_", "$_MUX_", "$_XOR_", "$_NAND_", "$_NOR_",
                          "$_ANDNOT_", "$_ORNOT_", "$_XNOR_"}


def test_yosys_check_finds_a_latch(tmp_path):
    cells = synthesis_cells(CASES / "decoder_latch.v", tmp_path)
    assert synthesis_faults(cells, flops=4) == ["latch $_DLATCH_P_", "registers {}, expected 4 flops reset low to 0"]


def test_yosys_check_counts_flops():
    assert synthesis_faults({"$_DFF_PN0_": 18, "$_AND_": 3}, flops=19) != []
    assert synthesis_faults({"$_DFF_P_": 19}, flops=19) != []


def test_yosys_reads_without_warnings(tmp_path):
    done = subprocess.run(["yosys", "-p", f"read_slang {RTL}"], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0
    assert "Build succeeded: 0 errors, 0 warnings" in done.stdout
    assert not re.search(r"^warning", done.stdout, re.IGNORECASE | re.MULTILINE)


# d_cosim
def test_decoder_bench_counts_no_mismatch(tmp_path, library, corners):
    log = run_decoder_bench(ROOT, tmp_path, corners["tt"][1])
    assert bench_mismatches(spice.read_text(log)) == 0

    # its cost, for doc/decoder.rst
    figures = cost.rusage(log)
    print(f"decoder bench: {figures['bench_timepoints']:g} timepoints, {figures['bench_seconds']:g} s")
    assert figures["bench_timepoints"] < TIMEPOINTS_PER_CODE * CODES


def test_decoder_bench_on_the_swapped_copy(tmp_path, corners):
    # The copy builds its own library from its patched RTL, as the fault build of signoff will.
    copy = patched_copy(tmp_path)
    subprocess.run(["make", "-s", "rtl"], cwd=copy, check=True, timeout=600)
    log = run_decoder_bench(copy, tmp_path / "run", corners["tt"][1])
    assert bench_mismatches(spice.read_text(log)) == len(swapped_codes())


def test_decoder_bench_without_its_library_fails(tmp_path, corners):
    # ngspice exits 0 here, so only the log shows that nothing was decoded.
    root = tmp_path / "root"
    shutil.copytree(ROOT / "benches", root / "benches")
    log = run_decoder_bench(root, tmp_path / "run", corners["tt"][1])
    with pytest.raises(DecoderError, match="ran without its library"):
        bench_mismatches(spice.read_text(log))


@pytest.mark.parametrize("log, message", [
    (f"Message: {LOAD_FAILURE} x.so.\nmismatches = 0\n", "without its library"),
    ("Error: RHS \"wrong\" invalid\nmismatches = 0\n", "printed an error"),
    ("repeat: no such command available in ngspice\nmismatches = 0\n", "printed an error"),
    ("decoder: no mismatch count\n", "mismatches"),
    ("mismatches = 0\nmismatches = 0\n", "mismatches"),
    ("mismatches = 2.5\n", "not a count"),
    ("mismatches = 257\n", "not a count"),
    ("mismatches = -1\n", "not a count"),
], ids=["no library", "error", "unknown command", "no figure", "twice", "fraction", "above 256", "negative"])
def test_bench_log_refused(log, message):
    with pytest.raises(DecoderError, match=message):
        bench_mismatches(log)


@pytest.mark.parametrize("log, count", [("mismatches = 0\n", 0), ("mismatches = 256\n", 256)])
def test_bench_log_at_its_bounds(log, count):
    assert bench_mismatches(log) == count
