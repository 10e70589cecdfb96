# ==============================================================================
# sim.py    batch ngspice runs with the project's .spiceinit
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
import tempfile
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

from . import pdk

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FALLBACK = re.compile(r"gmin stepping|source stepping|transient op", re.IGNORECASE)
MEASURE_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*\bfailed!\s*$", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^\s*Error:\s+measure\s+(\w+)\s", re.IGNORECASE)
CORNERS = {
    "tt":      ("mos_tt", 1.2, 27),
    "ss_hot":  ("mos_ss", 1.08, 125),
    "ss_cold": ("mos_ss", 1.08, -40),
    "ff_hot":  ("mos_ff", 1.32, 125),
    "ff_cold": ("mos_ff", 1.32, -40),
    "sf":      ("mos_sf", 1.2, 27),
    "fs":      ("mos_fs", 1.2, 27),
}

# resistor and capacitor models of each corner: slow takes worst case, fast best case
PASSIVES = {"tt": "typ", "ss_hot": "wcs", "ss_cold": "wcs", "ff_hot": "bcs", "ff_cold": "bcs",
            "sf": "typ", "fs": "typ"}

# crossings the corner ranges allow, beyond the seven corners
CROSSINGS = {
    "ss_cold_1v32": ("mos_ss", 1.32, -40, "wcs"),
    "ff_hot_1v08":  ("mos_ff", 1.08, 125, "bcs"),
    "ss_hot_bcs":   ("mos_ss", 1.08, 125, "bcs"),
    "ss_cold_bcs":  ("mos_ss", 1.08, -40, "bcs"),
    "ff_hot_wcs":   ("mos_ff", 1.32, 125, "wcs"),
    "ff_cold_wcs":  ("mos_ff", 1.32, -40, "wcs"),
}


# Solver options of the settling sweep and of every deck of the signal path.
# abstol stays at its default, because 1e-15 A kept the op from converging at
# 125 C, and itl1 lets the two ss corners converge by Newton from the sweep.
OPTIONS = "gmin=1e-15 reltol=1e-5 itl1=1000"


class SimulationError(RuntimeError):
    pass


def header(corner="tt"):
    """Model sections, supply and temperature of one corner or crossing."""
    if corner in CORNERS:
        section, vdd, temp = CORNERS[corner]
        passive = PASSIVES[corner]
    elif corner in CROSSINGS:
        section, vdd, temp, passive = CROSSINGS[corner]
    else:
        raise ValueError(f"corner = {corner!r} is not one of {', '.join(list(CORNERS) + list(CROSSINGS))}")
    return (f".lib cornerMOSlv.lib {section}\n"
            f".lib cornerRES.lib res_{passive}\n"
            f".lib cornerCAP.lib cap_{passive}\n"
            f".param vdd={vdd}\n"
            f".temp {temp}\n")


def corner_span(lines):
    """First index and the index past the end of a bench's tt corner lines, which it must hold once."""
    typical = header("tt").splitlines()
    starts = [index for index in range(len(lines)) if lines[index:index + len(typical)] == typical]
    if len(starts) != 1:
        raise SimulationError(f"the bench holds its tt corner lines {len(starts)} times, expected 1")
    return starts[0], starts[0] + len(typical)


def run(deck, folder=None):
    """Run one deck in batch mode with one thread; return its standard output."""
    return run_measured(deck, (), folder)[0]


def run_measured(deck, may_fail, folder=None):
    """Run one deck as run() does, where the measures named in `may_fail` may fail.

    Returns the output and the set of those measures that failed. Any other
    error, or a failed measure not named, is refused.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    own = folder is None
    folder = Path(tempfile.mkdtemp(prefix="kotori-sim-") if own else folder)
    try:
        pdk.write_spiceinit(folder)
        (folder / "deck.sp").write_text(deck)
        environment = dict(os.environ, HOME=str(folder))
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
        output = result.stdout + result.stderr
    finally:
        if own:
            shutil.rmtree(folder, ignore_errors=True)
    return output, measured_failures(output, may_fail, result.returncode)


def measured_failures(output, may_fail, returncode=0):
    """Measures of `may_fail` that failed in `output`; any other error or failed measure is refused."""
    failed, errors = failed_measures(output)
    unexpected = sorted(failed - set(may_fail))
    if returncode != 0 or errors or unexpected:
        detail = "\n".join(errors[:5]) or (f"measures failed: {', '.join(unexpected)}" if unexpected
                                           else output[-2000:])
        raise SimulationError(f"ngspice failed (exit {returncode}):\n{detail}")
    return failed


def failed_measures(output):
    """Names of the measures that failed, and every other error line of the output."""
    failed, errors = set(), []
    for line in output.splitlines():
        match = MEASURE_FAILED.match(line) or MEASURE_ERROR.match(line)
        if match:
            failed.add(match.group(1).lower())
        elif re.match(r"\s*(Error|ERROR)\b", line) or "could not find" in line.lower():
            errors.append(line.strip())
    return failed, errors


def temperature(corner):
    """Temperature of one corner or crossing in C."""
    header(corner)
    return (CORNERS.get(corner) or CROSSINGS[corner])[2]


def settled_nodes(circuit, corner, step=1.0, start=125):
    """Node voltages of `circuit` at `corner`, reached by sweeping the temperature from `start` C.

    A plain op of the sensing nodes ends in gmin or source stepping, and at
    -40 C and at times at 27 C it settled on a point that breaks KCL by nA,
    because the pseudo-resistors carry pA there. At 125 C they conduct a
    thousand times more and the op is well conditioned. Each step of the sweep
    starts from the last, so the sweep stays on the physical solution. A
    caller must still confirm the result with an op started from these
    voltages.
    """
    return settled_nodes_from_header(circuit, header(corner), corner, step=step, start=start)


def header_temperature(text):
    """Temperature in C of the one .temp line of a header."""
    found = [line.split() for line in text.splitlines() if line.strip().lower().startswith(".temp")]
    if len(found) != 1 or len(found[0]) != 2:
        raise SimulationError(f"the header must hold exactly one '.temp T' line, found {len(found)}")
    try:
        return float(found[0][1])
    except ValueError:
        raise SimulationError(f"unparsed temperature line: {' '.join(found[0])!r}") from None


def settled_nodes_from_header(circuit, text, label, step=1.0, start=125, folder=None):
    """Node voltages of `circuit` under the header `text`, by the sweep of settled_nodes.

    The header names the models, supply, temperature and any mismatch seed,
    as a sign-off header does, so the sweep runs in the same sample as a deck
    that uses the same header and circuit. The node table is kept in
    `folder` when one is given.
    """
    temp = header_temperature(text)
    head = "".join(f".temp {start}\n" if line.strip().lower().startswith(".temp") else f"{line}\n"
                   for line in text.splitlines())
    if temp == start:
        analysis = "op"
    else:
        analysis = f"dc temp {start} {temp:g} {sweep_step(start, temp, step):.9g}"
    deck = (f"* settled nodes at {label}\n{head}{circuit}\n"
            f".options {OPTIONS}\n"
            f".control\nset num_threads=1\n{analysis}\n"
            "set wr_vecnames\nset wr_singlescale\noption numdgt=12\nwrdata nodes.txt all\n.endc\n.end\n")
    own = folder is None
    folder = Path(tempfile.mkdtemp(prefix="kotori-settle-") if own else folder)
    try:
        (folder / "sweep.log").write_text(run(deck, folder))
        table = folder / "nodes.txt"
        lines = table.read_text().splitlines() if table.is_file() else []
    finally:
        if own:
            shutil.rmtree(folder, ignore_errors=True)
    return node_table(lines, label, temp if temp != start else None)


def sweep_step(start, stop, step):
    """The step nearest `step`, no larger, that lands a sweep from `start` exactly on `stop`, signed."""
    if not step > 0:
        raise ValueError(f"step = {step!r} must be positive")
    count = max(1, math.ceil(round(abs(stop - start) / step, 9)))
    return (stop - start) / count


def node_table(lines, label, temp=None):
    """Last row of a wrdata node table as node voltages; `temp`, when given, must end the sweep."""
    if len(lines) < 2:
        raise SimulationError(f"{label}: the temperature sweep wrote no node table")
    names, last = lines[0].split(), lines[-1].split()
    if len(names) != len(last):
        raise SimulationError(f"{label}: node table has {len(names)} names and {len(last)} values")
    try:
        values = [float(value) for value in last]
    except ValueError:
        raise SimulationError(f"{label}: unparsed node table row {lines[-1]!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise SimulationError(f"{label}: node table row is not finite: {lines[-1]!r}")
    if temp is not None and abs(values[0] - temp) > 1e-6:
        raise SimulationError(f"{label}: the sweep ended at {values[0]} C, not {temp} C")
    return {name: value for name, value in zip(names, values)
            if "#" not in name and name not in ("temp-sweep", "temp", "v-sweep") and "(" not in name}


def nodeset(nodes):
    """.nodeset lines that start an op at the given node voltages."""
    return "".join(f".nodeset v({name})={value:.9g}\n" for name, value in sorted(nodes.items()))


def each(task, items, jobs):
    """task(item) for every item, `jobs` runs at a time, in the items' order; the first failure is raised."""
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = [pool.submit(task, item) for item in items]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        for future in futures:
            if future in done and future.exception() is not None:
                raise future.exception()
        return [future.result() for future in futures]
    finally:
        pool.shutdown(wait=True, cancel_futures=True)


def figures(output, names):
    """Values printed as 'name = number' for each of `names`, in order of printing."""
    found = {name: [] for name in names}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in found:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unparsed figure line: {line.strip()!r}") from None
            if not math.isfinite(value):
                raise SimulationError(f"figure is not finite: {line.strip()!r}")
            found[match.group(1)].append(value)
    missing = [name for name, values in found.items() if not values]
    if missing:
        raise SimulationError(f"figures not printed: {', '.join(missing)}")
    return found


def counted(output, names, label, fallback_allowed=False):
    """Figures of `names`, each printed exactly as often as asked; an op that fell back is refused unless allowed."""
    fallback = [line.strip() for line in output.splitlines() if FALLBACK.search(line)]
    if fallback and not fallback_allowed:
        raise SimulationError(f"{label}: an op fell back, so its figures are refused: {fallback[0]!r}")
    found = figures(output, list(names))
    for name, count in names.items():
        if len(found[name]) != count:
            raise SimulationError(f"{label}: {name} printed {len(found[name])} times, expected {count}")
    return found
