"""Decks from jinja2 templates and batch ngspice runs through spicelib."""

import math
import os
import queue
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np
from spicelib import RawRead
from spicelib.sim.sim_runner import SimRunner
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from monotrim import kit as kits

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"

CONTROL = re.compile(r"^\s*\.control\b", re.IGNORECASE | re.MULTILINE)
FIGURE_LINE = re.compile(r"\s*\w+\s*=")
# Error:, ERROR:, PPerror: and Error during 'write' all end a word in error.
ERROR_WORD = re.compile(r"\w*error\b", re.IGNORECASE)
# An unknown command, a failed meas, a missing vector in print or if, an aborted analysis and a
# d_cosim library that did not load do not say error, and ngspice still exits 0 after each.
WORDLESS_ERROR = re.compile(r"no such command available|^\s*\.?meas\b.*\bfailed!|is not available or has zero length"
                            r"|Timestep too small|simulation\(s\) aborted|d_cosim failed to load", re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


# decks
def render(template: str, values: dict, folder: str | Path = TEMPLATES) -> str:
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(folder)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    try:
        return environment.get_template(template).render(**values)
    except jinja2.TemplateNotFound:
        raise SpiceError(f"template {template} not found in {folder}") from None
    except jinja2.UndefinedError as error:
        raise SpiceError(f"template {template}: {error}") from None


# simulator
def ngspice_environment(kit: kits.Kit) -> dict[str, str]:
    environment = dict(os.environ)
    environment.update(PDK_ROOT=str(kit.pdk_root), PDK=kit.name, OMP_NUM_THREADS="1")
    return environment


class KitNGspice(NGspiceSimulator):
    """ngspice in batch mode with the kit in its environment.

    The kit's .spiceinit finds its OSDI models through $PDK_ROOT/$PDK, so PDK is set
    to our kit whatever the caller's shell holds. spicelib's default compatibility
    switch (-D ngbehavior=kiltpsa) rewrites the netlist, so we pass none.
    """

    _compatibility_mode = None

    @classmethod
    def run(cls, netlist_file, cmd_line_switches=None, timeout=None,
            stdout=None, stderr=None, cwd=None, exe_log=False) -> int:
        if not cls.is_available():
            raise SpiceError("ngspice executable not found")
        netlist = Path(netlist_file)
        command = [*cls.spice_exe, *(cmd_line_switches or []), "-b", "-o", str(netlist.with_suffix(".log"))]

        # With -r, a batch run repeats the analyses after the .control section ends and then
        # rewrites or deletes the -r file. A deck with a control section writes its own raw files.
        if not has_control(read_text(netlist)):
            command += ["-r", str(netlist.with_suffix(".raw"))]

        with netlist.with_suffix(".out").open("w") as output:
            return subprocess.run(
                [*command, str(netlist)], env=ngspice_environment(kits.get_kit()), cwd=cwd, timeout=timeout,
                stdout=output, stderr=subprocess.STDOUT,
            ).returncode


def has_control(deck: str) -> bool:
    return CONTROL.search(deck) is not None


# log checks
def error_lines(text: str) -> list[str]:
    """Lines of an ngspice log that report an error.

    ngspice prints a control-section error into the log and goes on, and still exits 0.
    The deck's title and its figure lines may hold the word, and so may a quoted file name.
    """
    found = []
    for line in text.splitlines():
        if line.startswith("Circuit:") or FIGURE_LINE.match(line):
            continue
        bare = re.sub(r'"[^"]*"', '""', line)
        if ERROR_WORD.search(bare) or WORDLESS_ERROR.search(bare):
            found.append(line.strip())
    return found


def check_log(log: str | Path, name: str) -> None:
    errors = error_lines(read_text(log))
    if errors:
        more = f", and {len(errors) - 1} more" if len(errors) > 1 else ""
        raise SpiceError(f"ngspice error in {name}: {errors[0]!r}{more}, see {log}")


def run_batch(deck: str | Path, timeout: float = 600.0) -> Path:
    """One batch run of a deck in its own folder without -r, failed on its exit or an error line. It returns the log."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=deck.parent, capture_output=True,
                          env=ngspice_environment(kits.get_kit()), timeout=timeout)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exit {done.returncode} on {deck}, see {log}")
    check_log(log, deck.stem)
    return log


@dataclass
class Run:
    name: str
    deck: Path
    raw: Path
    log: Path
    returncode: int

    def traces(self, *names: str) -> dict[str, np.ndarray]:
        return read_traces(self.raw, names)

    def values(self, *names: str) -> dict[str, float]:
        return parse_values(read_text(self.log), names)


# batch runs
def prepare_worker(folder: Path, kit: kits.Kit) -> Path:
    spiceinit = kits.copy_spiceinit(folder, kit)
    with spiceinit.open("a") as handle:
        handle.write("\n* one thread a run\nset num_threads=1\n")
    return folder


def run_decks(decks: dict[str, str], folder: str | Path, workers: int = 2,
              timeout: float = 600.0, check: bool = True) -> dict[str, Run]:
    """Run each deck once as worker<k>/<name>.cir under folder and return the runs by name.

    Each worker owns one folder with its own .spiceinit, because ngspice reads
    .spiceinit from its working folder and not from the deck's. A deck without a
    .control section gets <name>.raw from ngspice's -r, and a deck with one writes
    its raw files itself, so its run.raw is there only if it writes <name>.raw.
    With check, a run fails on a non-zero exit and on any error line in its log.
    """
    if not decks:
        raise SpiceError("no decks to run")
    for name in decks:
        if not re.fullmatch(r"\w[\w.-]*", name):
            raise SpiceError(f"deck name {name!r} is not a plain file name")

    folder = Path(folder)
    sources = folder / "decks"
    sources.mkdir(parents=True, exist_ok=True)
    for name, text in decks.items():
        (sources / f"{name}.cir").write_text(text)

    kit = kits.get_kit()
    places = [prepare_worker(folder / f"worker{index}", kit)
              for index in range(max(1, min(workers, len(decks))))]
    pending = queue.SimpleQueue()
    for name in decks:
        pending.put(name)

    def work(place: Path) -> list[Run]:
        runner = SimRunner(simulator=KitNGspice, parallel_sims=1, timeout=timeout,
                           output_folder=place, cwd=place)
        done = []
        while True:
            try:
                name = pending.get_nowait()
            except queue.Empty:
                return done
            deck = place / f"{name}.cir"

            # A raw file left by an earlier run in this folder would read as this run's result.
            for suffix in (".raw", ".log", ".fail", ".out"):
                deck.with_suffix(suffix).unlink(missing_ok=True)

            runner.run_now(sources / f"{name}.cir", run_filename=f"{name}.cir", timeout=timeout)
            task = runner.completed_tasks[-1]
            done.append(Run(name, deck, deck.with_suffix(".raw"), Path(task.log_file), task.retcode))

    with ThreadPoolExecutor(len(places)) as pool:
        finished = {run.name: run for batch in pool.map(work, places) for run in batch}
    runs = {name: finished[name] for name in decks}

    failed = [run for run in runs.values() if run.returncode != 0]
    if check and failed:
        listing = ", ".join(f"{run.name} (exit {run.returncode}, {run.log})" for run in failed)
        raise SpiceError(f"ngspice failed: {listing}")
    if check:
        for run in runs.values():
            check_log(run.log, run.name)
    return runs


# results
def read_text(path: str | Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"file not found: {path}")
    return path.read_text(errors="replace")


def read_traces(raw: str | Path, names=None) -> dict[str, np.ndarray]:
    """Traces of a raw file by name, or every trace but the time axis when names is None."""
    raw = Path(raw)
    if not raw.is_file():
        raise SpiceError(f"raw file not found: {raw}")
    if raw.stat().st_size == 0:
        raise SpiceError(f"raw file is empty: {raw}")

    # spicelib reads junk as a raw file without traces when the dialect is given.
    with raw.open("rb") as handle:
        if handle.read(6) != b"Title:":
            raise SpiceError(f"not an ngspice raw file: {raw}")
    try:
        data = RawRead(raw, dialect="ngspice", verbose=False)
        found = {trace.lower(): trace for trace in data.get_trace_names()}
        points = data.nPoints
    except Exception as error:
        raise SpiceError(f"cannot read raw file {raw}: {error}") from error

    # A raw file cut inside its header reads as zero points with one junk value.
    if points < 1:
        raise SpiceError(f"raw file holds no points: {raw}")

    if names is None:
        names = [trace for trace in found.values() if trace.lower() != "time"]
        if not names:
            raise SpiceError(f"raw file holds no traces but time: {raw}")
    for name in names:
        if name.lower() not in found:
            listing = ", ".join(list(found.values())[:20]) + (", ..." if len(found) > 20 else "")
            raise SpiceError(f"trace {name} not in {raw}, it holds {listing}")

    # Read every wanted trace in one pass. spicelib reads a lazy file trace by trace, and each
    # read builds a record of all traces, which took 24 GB on a file of 14,000 traces.
    try:
        data = RawRead(raw, traces_to_read=[found[name.lower()] for name in names], dialect="ngspice", verbose=False)
    except Exception as error:
        raise SpiceError(f"cannot read raw file {raw}: {error}") from error

    traces = {}
    for name in names:
        try:
            wave = np.atleast_1d(np.asarray(data.get_wave(found[name.lower()])))
        except Exception as error:
            raise SpiceError(f"cannot read trace {name} from {raw}: {error}") from error
        if wave.size != points or not np.all(np.isfinite(wave)):
            raise SpiceError(f"trace {name} in {raw} has {wave.size} of {points} points or a non-finite value")
        traces[name] = wave
    return traces


def parse_values(text: str, names) -> dict[str, float]:
    """Read "name = number" lines as the benches print them.

    Names compare without case, since ngspice prints vector names in lower case.
    A name printed twice is an error, because the two figures may differ.
    """
    wanted = {name.lower(): name for name in names}
    if not wanted:
        raise SpiceError("no names to read")
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(.*)$", line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = wanted[match.group(1).lower()]
        if name in values:
            raise SpiceError(f"{name} is printed more than once")
        fields = match.group(2).split()
        try:
            value = float(fields[0])
        except (IndexError, ValueError):
            raise SpiceError(f"garbled value line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"non-finite value line: {line.strip()!r}")
        values[name] = value

    missing = [name for name in wanted.values() if name not in values]
    if missing:
        raise SpiceError(f"missing values: {', '.join(missing)}")
    return values
