# ==============================================================================
# chopped.py    chopped transient gain of the whole signal path
# ==============================================================================

import math
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import sim
from ..blocks.capsense_amp.stage2 import Path as SignalPath

ROOT     = Path(__file__).resolve().parents[2]
BENCH    = ROOT / "benches" / "stage2" / "tran.sp"
INCLUDE  = ".include ../../build/netlists/capsense_path.spice"
NETLIST  = "capsense_path.spice"
BRIDGE   = ".param cs=200f dcap=0.2f vm=0.5 period=1u edge=5n"
PERIOD   = 1e-6     # s, as BRIDGE sets it
MAX_JOBS = 3

# Run settings: maximum step in s, whole periods skipped and averaged. Forty
# periods are skipped because the gap settles slowly at ff_hot_wcs, where it
# moves by 0.05 dB from 10 to 40 skipped periods and by less than 0.01 dB beyond.
SETTINGS = (2e-9, 40, 20)

GAP_DB         = 0.5     # transient gain against the .ac gain, either way
CONVERGED_DB   = 0.05    # figure against a run with twice the averaging or half the step
SETTLED_MV     = 1.0     # op levels against the temperature sweep
SWEEP_STEP     = 5.0     # C
SPLIT_DB       = 1e-3    # printed gap against the difference of its gains

SETTLED_NETS = {"inp": "op_inp_v", "outp": "op_outp_v", "outn": "op_outn_v", "xdut.s2p": "op_s2p_v",
                "xdut.vt2": "op_vt2_v"}
STARTS       = {"start_outp_v": "op_outp_v", "start_outn_v": "op_outn_v"}
FIGURES      = tuple(SETTLED_NETS.values()) + tuple(STARTS) + ("ac_gain_db", "tran_gain_db", "square_gain",
                                                              "square_gap_db", "gap_db")


class ChoppedError(RuntimeError):
    pass


@dataclass(frozen=True)
class Chopped:
    corner: str
    ac_gain_db: float
    tran_gain_db: float
    gap_db: float
    square_gain: float
    square_gap_db: float
    settled_net: str = ""
    settled_mv: float = 0.0
    settings: tuple = SETTINGS


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def settings_line(settings):
    """The bench's run-settings line for (step, skipped, averaged); counts are whole periods."""
    step, skipped, averaged = settings
    if not (isinstance(skipped, int) and isinstance(averaged, int)) or skipped < 1 or averaged < 1:
        raise ChoppedError(f"periods skipped and averaged must be positive whole counts, got {skipped!r} "
                           f"and {averaged!r}")
    if not step > 0 or abs(PERIOD / step - round(PERIOD / step)) > 1e-6:
        raise ChoppedError(f"step = {step!r} must divide the {PERIOD:g} s period into whole samples")
    return f".param step={step * 1e9:g}n skipped={skipped} averaged={averaged}"


def bench_lines(netlist, bench=BENCH):
    """The bench with its include line naming `netlist`."""
    lines = Path(bench).read_text().splitlines()
    for line in (INCLUDE, BRIDGE, settings_line(SETTINGS), f".options {sim.OPTIONS}", ".control", ".endc"):
        if lines.count(line) != 1:
            raise ChoppedError(f"{bench} must hold the line {line!r} exactly once")
    return [f".include {Path(netlist).resolve()}" if line == INCLUDE else line for line in lines]


def circuit(netlist, bench=BENCH):
    """Element and parameter lines of the bench, without corner, options or control, for the sweep."""
    lines = bench_lines(netlist, bench)
    start, end = sim.corner_span(lines)
    body = lines[1:start] + lines[end:lines.index(".control")]
    kept = [line for line in body if line.strip() and not line.lstrip().startswith("*")
            and not line.lower().startswith(".options")]
    return "\n".join(kept) + "\n"


def deck(netlist, corner, nodes, settings=SETTINGS, bench=BENCH):
    """The bench at `corner` with its op seeded by `nodes` and the run settings made."""
    lines = bench_lines(netlist, bench)
    start, end = sim.corner_span(lines)
    lines = lines[:start] + sim.header(corner).splitlines() + lines[end:]
    lines[lines.index(settings_line(SETTINGS))] = settings_line(settings)
    options = lines.index(f".options {sim.OPTIONS}")
    lines = lines[:options] + sim.nodeset(nodes).splitlines() + lines[options:]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def parse(output, label):
    """Every figure of one run, each printed once; an op that fell back is refused."""
    found = sim.counted(output, {name: 1 for name in FIGURES}, label)
    run = {name: values[0] for name, values in found.items()}
    for start, level in STARTS.items():
        if abs(run[start] - run[level]) * 1e3 > SETTLED_MV:
            raise ChoppedError(f"{label}: the transient started at {start} = {run[start]:.4f} V, "
                               f"the op at {run[level]:.4f} V")
    split = run["tran_gain_db"] - run["ac_gain_db"]
    if abs(run["gap_db"] - split) > SPLIT_DB:
        raise ChoppedError(f"{label}: gap_db = {run['gap_db']:.4f} dB, but its gains differ by {split:.4f} dB")
    return run


def check_settled(run, nodes, label):
    """Net and distance in mV of the op level farthest from the sweep; past SETTLED_MV it fails."""
    worst_net, worst_mv = None, -1.0
    for net, figure in SETTLED_NETS.items():
        if net not in nodes:
            raise ChoppedError(f"{label}: the temperature sweep gave no voltage for {net}")
        miss = abs(run[figure] - nodes[net]) * 1e3
        if miss > SETTLED_MV:
            raise ChoppedError(f"{label}: the op put {net} at {run[figure]:.4f} V, the sweep at {nodes[net]:.4f} V")
        if miss > worst_mv:
            worst_net, worst_mv = net, miss
    return worst_net, worst_mv


def result(run, corner, settings=SETTINGS, settled=("", 0.0)):
    return Chopped(corner, run["ac_gain_db"], run["tran_gain_db"], run["gap_db"], run["square_gain"],
                   run["square_gap_db"], settled[0], settled[1], tuple(settings))


def run_corner(netlist, corner, settings=SETTINGS, folder=None):
    """Sweep, op and chopped transient of one corner or crossing."""
    label = corner if tuple(settings) == SETTINGS else f"{corner} {settings_line(settings)[7:]}"
    work = None if folder is None else Path(folder) / label.replace(" ", "_").replace("=", "")
    if work is not None:
        work.mkdir(parents=True, exist_ok=True)
    nodes = sim.settled_nodes(circuit(netlist), corner, step=SWEEP_STEP)
    output = sim.run(deck(netlist, corner, nodes, settings), work)
    if work is not None:
        (work / "output.txt").write_text(output)
    run = parse(output, label)
    return result(run, corner, settings, check_settled(run, nodes, label))


def results(corners, jobs=MAX_JOBS, settings=SETTINGS, folder=None):
    """One result per corner, in the corners' order."""
    if not 1 <= jobs <= MAX_JOBS:
        raise ChoppedError(f"jobs = {jobs!r} must lie from 1 to {MAX_JOBS}")
    with tempfile.TemporaryDirectory(prefix="kotori-chopped-") as scratch:
        netlist = SignalPath().write_netlist(Path(scratch) / NETLIST)
        return sim.each(lambda corner: run_corner(netlist, corner, settings, folder), list(corners), jobs)


def convergence(corner="tt", settings=SETTINGS, jobs=MAX_JOBS, folder=None):
    """Results at `corner` with the settings, twice the averaging and half the step, in that order."""
    step, skipped, averaged = settings
    trials = [tuple(settings), (step, skipped, 2 * averaged), (step / 2, skipped, averaged)]
    if not 1 <= jobs <= MAX_JOBS:
        raise ChoppedError(f"jobs = {jobs!r} must lie from 1 to {MAX_JOBS}")
    with tempfile.TemporaryDirectory(prefix="kotori-chopped-") as scratch:
        netlist = SignalPath().write_netlist(Path(scratch) / NETLIST)
        return sim.each(lambda trial: run_corner(netlist, corner, trial, folder), trials, jobs)


# ------------------------------------------------------------------------------
# Bounds and picks
# ------------------------------------------------------------------------------

def meets(gap_db, bound=GAP_DB):
    if not math.isfinite(gap_db):
        raise ChoppedError(f"gap = {gap_db!r} dB is not finite")
    return abs(gap_db) <= bound


def worst(found, attribute="gap_db"):
    """The result farthest from zero in `attribute`; the first wins a tie."""
    if not found:
        raise ChoppedError("no results to pick from")
    return max(found, key=lambda item: abs(getattr(item, attribute)))


def moves(trials):
    """Largest move of the gap from the first trial to each other one, in dB."""
    if len(trials) < 2:
        raise ChoppedError("convergence needs the base run and at least one other")
    return max(abs(trial.gap_db - trials[0].gap_db) for trial in trials[1:])


def failures(found):
    """Every corner whose gap misses its bound, one line each."""
    return [f"{item.corner}: transient gain {item.tran_gain_db:.2f} dB against {item.ac_gain_db:.2f} dB .ac, "
            f"gap {item.gap_db:+.3f} dB beyond {GAP_DB:g} dB" for item in found if not meets(item.gap_db)]


def convergence_failures(trials):
    move = moves(trials)
    return [] if move <= CONVERGED_DB else [f"{trials[0].corner}: the gap moves {move:.3f} dB with the run "
                                            f"settings, over {CONVERGED_DB:g} dB"]


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def table(found):
    rows = [[item.corner, f"{item.ac_gain_db:.3f}", f"{item.tran_gain_db:.3f}", f"{item.gap_db:+.3f}",
             f"{item.square_gain:.2f}", f"{item.square_gap_db:+.3f}", "met" if meets(item.gap_db) else "missed",
             f"Newton, {item.settled_mv:.3f} mV ({item.settled_net})"] for item in found]
    step, skipped, averaged = found[0].settings if found else SETTINGS
    return {"title": f"Chopped transient gain of the whole path, 1 mV bridge at 1 MHz, tuning pair off, "
                     f"{skipped} periods skipped, {averaged} averaged, {step * 1e9:g} ns step",
            "head": ["corner", ".ac gain dB", "tran gain dB", "gap dB", "square gain", "square gap dB",
                     f"gap within {GAP_DB:g} dB", "op, largest gap to the sweep"],
            "rows": rows}


def convergence_table(trials):
    rows = [[trial.corner, f"{trial.settings[0] * 1e9:g}", f"{trial.settings[1]}", f"{trial.settings[2]}",
             f"{trial.tran_gain_db:.4f}", f"{trial.gap_db:+.4f}", f"{trial.gap_db - trials[0].gap_db:+.4f}",
             f"{trial.square_gap_db:+.4f}"] for trial in trials]
    return {"title": f"Convergence of the gap with the run settings, {CONVERGED_DB:g} dB allowed",
            "head": ["corner", "step ns", "skipped", "averaged", "tran gain dB", "gap dB", "move dB",
                     "square gap dB"],
            "rows": rows}
