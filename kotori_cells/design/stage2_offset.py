# ==============================================================================
# stage2_offset.py    feedback-gate window and raw stage-2 offset
# ==============================================================================

import math
import re
import statistics
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import sim
from . import mismatch

ROOT         = Path(__file__).resolve().parents[2]
WINDOW_BENCH = ROOT / "benches" / "stage2" / "window.sp"
OFFSET_BENCH = ROOT / "benches" / "stage2" / "offset.sp"
WINDOW_CELL  = "capsense_path_fbx"
PATH_CELL    = "capsense_path"
FEEDBACK     = {"FBP": "FBX", "FBN": "FBX"}

WINDOW_INCLUDE = f".include ../../build/netlists/{WINDOW_CELL}.spice"
OFFSET_INCLUDE = f".include ../../build/netlists/{PATH_CELL}.spice"
MODEL_LINES    = (".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
                  ".param vdd=1.2", ".temp 27")
LEVEL_LINE     = ".param fbx=0.4"
SOURCE_LINE    = "VFBX  fbx 0 {fbx}"

# The reference drives FBX from VBN through a behavioural source, so that one
# netlist serves the gates on VBN and every level. The gates draw no DC
# current and the differential signal does not reach VBN.
FOLLOWER_LINE  = "BFBX  fbx 0 v=v(xdut.vbn)"
DRIVEN_NODE    = "fbx"
NODE_TABLE     = "nodes.txt"

# bounds of the window
HEADROOM_MV      = 50.0
GAIN_DB          = 1.0
SETTLED_MV       = 1.0
LEVEL_TOLERANCE  = 1e-6
LEVELS_MV        = (150, 800, 10)
CORNERS          = ("ss_cold", "ss_hot", "ff_hot")
TEMPERATURE_STEP = 5.0
MAX_JOBS         = mismatch.MAX_JOBS

# sweep node and the figure that prints it at the op
SETTLED_NETS = {"inp": "v_inp", "xdut.a": "v_a", "xdut.s2p": "v_s2p", "xdut.s2n": "v_s2n", "outp": "v_outp",
                "outn": "v_outn", "xdut.vt2": "v_vt2"}

# Nets ahead of the folding nodes, which a step of FBX leaves in place. Each
# level's op is held to the sweep of the reference on these nets, because an
# op that lands on a false point of the sensing nodes shows there first.
UPSTREAM_NETS = ("inp", "xdut.a", "xdut.s2p", "xdut.s2n", "xdut.vt2")

POINT_FIGURES = ("v_inp", "v_a", "v_s2p", "v_s2n", "v_outp", "v_outn", "v_vt2", "v_vbn", "v_fbx", "v_fp", "v_fn",
                 "sink2_ua", "feedback_ua", "cascode2_ua", "gm_fb_us", "gds_fb_us", "r_load_kohm", "gain_1m_db",
                 "stage2_db")
HEADROOM_LET  = re.compile(r"^let headroom_(\w+) = \(abs\(@n\.xdut\.x(\w+)\.nsg13_lv_[np]mos\[vds\]\)")

# offset samples and the hand calculation
OFFSET_FIGURES = ("stage2_offset_mv", "stage1_offset_mv", "input2_offset_mv")
HAND_FIGURES   = ("hand_input_gm", "hand_input_gds", "hand_input_ids", "hand_sink_gm", "hand_sink_gds",
                  "hand_sink_ids", "hand_feedback_gm", "hand_feedback_gds", "hand_feedback_ids", "hand_cascode_gm",
                  "hand_cascode_gmb", "hand_cascode_gds", "hand_cascode_ids", "hand_source_gm", "hand_source_gds",
                  "hand_source_ids", "hand_load_r", "hand_gain")
SAMPLES    = (40, 300)
SIGMAS     = mismatch.SIGMAS
HAND_RATIO = 1.5

# term, part, instances of both sides, node its error enters
TERMS = (
    ("input pair",     "input",    ("mp_in2_p", "mp_in2_n"),         "fold"),
    ("folding sinks",  "sink",     ("mn_sink2_p", "mn_sink2_n"),     "fold"),
    ("feedback pair",  "feedback", ("mn_fb_p", "mn_fb_n"),           "fold"),
    ("load sources",   "source",   ("mp_source2_p", "mp_source2_n"), "output"),
    ("cascodes",       "cascode",  ("mn_cas2_p", "mn_cas2_n"),       "cascode"),
)
COMMON = "tail, load loop and reference"

# devices on the folding node FP and on OUTP above it
FOLDING = ("mn_fb_p", "mn_sink2_p", "mn_cas2_p", "mp_source2_p")


class OffsetError(RuntimeError):
    pass


def finite(what, *values):
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise OffsetError(f"{what} = {value!r} is not a finite number")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def bench_lines(bench, needed):
    lines = Path(bench).read_text().splitlines()
    for line in needed:
        if lines.count(line) != 1:
            raise OffsetError(f"{bench} must hold the line {line!r} exactly once")
    if lines.count(".control") != 1 or lines.count(".endc") != 1:
        raise OffsetError(f"{bench} must hold exactly one .control block")
    return lines


def stacked(bench=WINDOW_BENCH):
    """Devices whose headroom the window bench prints, in its order."""
    found = []
    for line in Path(bench).read_text().splitlines():
        match = HEADROOM_LET.match(line)
        if line.startswith("let headroom_") and not (match and match.group(1) == match.group(2)):
            raise OffsetError(f"{bench}: headroom line does not read its own device: {line!r}")
        if match:
            found.append(match.group(1))
    if not found or len(set(found)) != len(found):
        raise OffsetError(f"{bench} must print the headroom of each device once, found {found}")
    return tuple(found)


def window_netlist(folder):
    from ..blocks.capsense_amp.stage2 import Path as SignalPath
    return SignalPath(feedback=FEEDBACK).write_netlist(Path(folder) / f"{WINDOW_CELL}.spice", name=WINDOW_CELL)


def path_netlist(folder):
    from ..blocks.capsense_amp.stage2 import Path as SignalPath
    return SignalPath().write_netlist(Path(folder) / f"{PATH_CELL}.spice")


@dataclass(frozen=True)
class WindowBench:
    title: str
    circuit: list
    control: list


def window_bench(netlist, bench=WINDOW_BENCH):
    """Title, circuit without its model lines, and control block of the window bench for `netlist`."""
    lines = bench_lines(bench, (WINDOW_INCLUDE, LEVEL_LINE, SOURCE_LINE, "op") + MODEL_LINES)
    swap = {WINDOW_INCLUDE: f".include {Path(netlist).resolve()}"}
    lines = [swap.get(line, line) for line in lines if line not in MODEL_LINES]
    split = lines.index(".control")
    return WindowBench(lines[0], lines[1:split], lines[split:])


def point_deck(bench, corner, level, nodes, follow=False):
    """One op of the window bench at `corner`, started from `nodes`, with FBX at `level` or on VBN."""
    swap = {LEVEL_LINE: f".param fbx={level:.9g}"}
    if follow:
        swap[SOURCE_LINE] = FOLLOWER_LINE
    circuit = [swap.get(line, line) for line in bench.circuit]
    start = {name: value for name, value in nodes.items() if name != DRIVEN_NODE}
    control = []
    for line in bench.control:
        control.append(line)
        if line == "op":
            control += ["set wr_vecnames", "set wr_singlescale", "option numdgt=12", f"wrdata {NODE_TABLE} all"]
    return "\n".join([bench.title, sim.header(corner).rstrip("\n")] + circuit
                     + [sim.nodeset(start).rstrip("\n")] + control) + "\n"


def sweep_circuit(bench, follow=True):
    swap = {SOURCE_LINE: FOLLOWER_LINE} if follow else {}
    return "\n".join(swap.get(line, line) for line in bench.circuit) + "\n"


def offset_bench(netlist, seed, nominal=False, bench=OFFSET_BENCH):
    """Title, header with its seed line, circuit and control block of the offset bench for one sample."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise OffsetError(f"seed = {seed!r} must be a whole number of at least 1")
    section = mismatch.NOMINAL_LINE if nominal else mismatch.SECTION_LINE
    model = (mismatch.SECTION_LINE,) + MODEL_LINES[1:] + (mismatch.SEED_LINE,)
    lines = bench_lines(bench, (OFFSET_INCLUDE,) + model)
    swap = {OFFSET_INCLUDE: f".include {Path(netlist).resolve()}", mismatch.SECTION_LINE: section,
            mismatch.SEED_LINE: f".options seed={seed}"}
    header = "".join(f"{swap.get(line, line)}\n" for line in lines if line in model)
    body = [swap.get(line, line) for line in lines[1:] if line not in model]
    split = body.index(".control")
    return lines[0], header, "\n".join(body[:split]) + "\n", "\n".join(body[split:]) + "\n"


# ------------------------------------------------------------------------------
# Parsing and checks
# ------------------------------------------------------------------------------

def parse_point(output, label, names=None):
    """Every figure of one window op, each printed once; an op that fell back is refused."""
    names = names or POINT_FIGURES + tuple(f"headroom_{part}" for part in stacked())
    try:
        found = sim.counted(output, {name: 1 for name in names}, "op")
    except sim.SimulationError as error:
        raise sim.SimulationError(f"{label}: {error}") from None
    return {name: values[0] for name, values in found.items()}


def parse_sample(output, seed, names=OFFSET_FIGURES + tuple(SETTLED_NETS.values())):
    """Offsets and settled levels of one sample run, each printed once; an op that fell back is refused."""
    try:
        found = sim.counted(output, {name: 1 for name in names}, "op")
    except sim.SimulationError as error:
        raise OffsetError(f"seed {seed}: {error}") from None
    return {name: values[0] for name, values in found.items()}


def settle_gap(run, nodes, label, nets=tuple(SETTLED_NETS)):
    """Largest distance in mV from the op to the sweep over `nets`, and its net; past SETTLED_MV it fails."""
    worst_net, worst_mv = None, -1.0
    for net in nets:
        figure = SETTLED_NETS[net]
        if net not in nodes:
            raise OffsetError(f"{label}: the sweep gave no voltage for {net}")
        if figure not in run:
            raise OffsetError(f"{label}: the op printed no {figure}")
        finite(f"{label} {net}", run[figure], nodes[net])
        miss = abs(run[figure] - nodes[net]) * 1e3
        if miss > SETTLED_MV:
            raise OffsetError(f"{label}: the op put {net} at {run[figure]:.5f} V, the sweep at {nodes[net]:.5f} V "
                              f"({miss:.3f} mV apart)")
        if miss > worst_mv:
            worst_net, worst_mv = net, miss
    return worst_net, worst_mv


def least_headroom(run, parts=None):
    """Smallest headroom of one op in mV and every device that reaches it."""
    parts = parts or stacked()
    values = {}
    for part in parts:
        if f"headroom_{part}" not in run:
            raise OffsetError(f"no headroom for {part}")
        values[part] = run[f"headroom_{part}"]
    finite("headroom", *values.values())
    least = min(values.values())
    return least, [part for part, value in values.items() if value == least]


@dataclass(frozen=True)
class Verdict:
    level: float
    least: float
    devices: list        # devices at the least headroom
    short: list          # devices below HEADROOM_MV
    gain_change: float   # dB against the reference
    inside: bool

    @property
    def bound(self):
        reasons = []
        if self.short:
            reasons.append(f"headroom of {', '.join(self.short)} ({self.least:.0f} mV)")
        if abs(self.gain_change) > GAIN_DB:
            reasons.append(f"gain {self.gain_change:+.2f} dB")
        return " and ".join(reasons)


def judge_point(run, level, reference_gain, parts=None, excused=()):
    """Headroom of every stacked device but the excused, and the gain change, of one op against the bounds."""
    parts = [part for part in parts or stacked() if part not in excused]
    finite("level", level)
    finite("gain", run["gain_1m_db"], reference_gain)
    least, devices = least_headroom(run, parts)
    short = [part for part in parts if run[f"headroom_{part}"] < HEADROOM_MV]
    change = run["gain_1m_db"] - reference_gain
    return Verdict(level, least, devices, short, change, not short and abs(change) <= GAIN_DB)


def feedback_ratio(run):
    """gm of one feedback device over the conductance of one half of the load."""
    finite("feedback figures", run["gm_fb_us"], run["r_load_kohm"])
    if run["gm_fb_us"] <= 0 or run["r_load_kohm"] <= 0:
        raise OffsetError(f"gm_fb_us = {run['gm_fb_us']!r} and r_load_kohm = {run['r_load_kohm']!r} must be positive")
    return run["gm_fb_us"] * 1e-6 * run["r_load_kohm"] * 1e3


# ------------------------------------------------------------------------------
# Window of FBX levels
# ------------------------------------------------------------------------------

def levels(low_mv=LEVELS_MV[0], high_mv=LEVELS_MV[1], step_mv=LEVELS_MV[2]):
    """Grid of FBX levels in V, from whole mV."""
    for value in (low_mv, high_mv, step_mv):
        if isinstance(value, bool) or not isinstance(value, int):
            raise OffsetError(f"levels are given in whole mV, not {value!r}")
    if not (0 < step_mv and low_mv < high_mv):
        raise OffsetError(f"levels {low_mv} to {high_mv} mV in {step_mv} mV steps")
    return [value / 1e3 for value in range(low_mv, high_mv + 1, step_mv)]


def run_op(deck, label, folder, names=None):
    """Figures and node voltages of one window op."""
    table = Path(folder) / NODE_TABLE
    table.unlink(missing_ok=True)
    output = sim.run(deck, folder)
    run = parse_point(output, label, names)
    lines = table.read_text().splitlines() if table.is_file() else []
    return run, sim.node_table(lines, label)


@dataclass(frozen=True)
class Point:
    run: dict
    nodes: dict
    verdict: Verdict


@dataclass(frozen=True)
class CornerWindow:
    corner: str
    reference: Point      # FBP and FBN on VBN
    sweep_gap: tuple      # net and mV of the reference op from its sweep
    points: dict          # level to Point, the reference's level among them
    low: float            # None when the reference is outside the bounds
    high: float
    low_bound: str
    high_bound: str
    centre: Point
    excused: dict = None  # device to its headroom in mV on VBN, where that is short of HEADROOM_MV

    @property
    def vbn(self):
        return self.reference.run["v_vbn"]

    @property
    def centre_level(self):
        return None if self.low is None else (self.low + self.high) / 2

    @property
    def ratio(self):
        return feedback_ratio(self.centre.run) if self.centre else None


def side_levels(grid, start, side):
    """Levels of the grid beyond `start` on one side (-1 below, 1 above), nearest first."""
    return sorted((level for level in grid if (level - start) * side > 0), key=lambda level: abs(level - start))


def nearest_level(levels_run, target):
    """The level run nearest `target`; of two at the same distance, the lower."""
    if not levels_run:
        raise OffsetError("no level was run")
    finite("level", target, *levels_run)
    return min(sorted(levels_run), key=lambda level: abs(level - target))


def window_ends(verdicts, start, grid):
    """Ends of the run of levels inside the bounds around the reference at `start`, and what sets each end.

    `verdicts` maps each level run to its Verdict, the reference's among
    them. Each side was walked outward until its first level outside, so an
    end is set by that level's bound, or by the last level of the grid.
    """
    if start not in verdicts:
        raise OffsetError(f"the reference level {start!r} was not run")
    for level, verdict in verdicts.items():
        finite("level", level)
        if verdict.level != level:
            raise OffsetError(f"verdict of {verdict.level} filed under {level}")
    if not verdicts[start].inside:
        bound = f"{verdicts[start].bound} on VBN"
        return None, None, bound, bound
    ends = []
    for side in (-1, 1):
        end, bound = start, None
        for level in side_levels(grid, start, side):
            if level not in verdicts:
                raise OffsetError(f"the walk stopped at {end:.3f} V inside the bounds, short of {level:.3f} V")
            if not verdicts[level].inside:
                bound = f"{verdicts[level].bound} at {level:.3f} V"
                break
            end = level
        ends.append((end, bound or f"last level run, {end:.3f} V"))
    (low, low_bound), (high, high_bound) = ends
    return low, high, low_bound, high_bound


def reference_point(bench, corner, folder, parts, excused=()):
    """Op at `corner` with FBX following VBN, started from a temperature sweep, and the sweep's nodes."""
    names = POINT_FIGURES + tuple(f"headroom_{part}" for part in parts)
    label = f"{corner} on VBN"
    nodes = sim.settled_nodes(sweep_circuit(bench), corner, step=TEMPERATURE_STEP)
    run, after = run_op(point_deck(bench, corner, 0.0, nodes, follow=True), label, folder, names)
    gap = settle_gap(run, nodes, label)
    if abs(run["v_fbx"] - run["v_vbn"]) > LEVEL_TOLERANCE:
        raise OffsetError(f"{label}: FBX at {run['v_fbx']} V, VBN at {run['v_vbn']} V")
    return Point(run, after, judge_point(run, run["v_vbn"], run["gain_1m_db"], parts, excused)), gap, nodes


def level_point(bench, corner, level, start, sweep, gain, folder, parts, excused=()):
    """Op at one FBX level started from the node voltages `start`, held to the reference's sweep upstream."""
    names = POINT_FIGURES + tuple(f"headroom_{part}" for part in parts)
    label = f"{corner} FBX {level:.3f} V"
    run, after = run_op(point_deck(bench, corner, level, start), label, folder, names)
    settle_gap(run, sweep, label, UPSTREAM_NETS)
    if abs(run["v_fbx"] - level) > LEVEL_TOLERANCE:
        raise OffsetError(f"{label}: FBX printed at {run['v_fbx']} V")
    return Point(run, after, judge_point(run, level, gain, parts, excused))


def corner_window(netlist, corner, grid=None, parts=None):
    """Reference op, outward walk of FBX levels, window ends and the op at the window's centre, at one corner."""
    grid = grid or levels()
    parts = parts or stacked()
    bench = window_bench(netlist)
    with tempfile.TemporaryDirectory(prefix=f"kotori-window-{corner}-") as folder:
        reference, gap, sweep = reference_point(bench, corner, folder, parts)
        vbn, gain = reference.verdict.level, reference.run["gain_1m_db"]

        # A device already short on VBN is set aside and reported, so that the
        # window still shows what FBX itself moves.
        excused = {part: reference.run[f"headroom_{part}"] for part in reference.verdict.short}
        if excused:
            reference = Point(reference.run, reference.nodes, judge_point(reference.run, vbn, gain, parts, excused))
        points = {vbn: reference}

        # walk outward from VBN, each op started from the one before
        if reference.verdict.inside:
            for side in (-1, 1):
                start = reference
                for level in side_levels(grid, vbn, side):
                    start = level_point(bench, corner, level, start.nodes, sweep, gain, folder, parts, excused)
                    points[level] = start
                    if not start.verdict.inside:
                        break

        verdicts = {level: point.verdict for level, point in points.items()}
        low, high, low_bound, high_bound = window_ends(verdicts, vbn, grid)
        centre = None
        if low is not None:
            middle = (low + high) / 2
            nearest = nearest_level(list(points), middle)
            centre = points[nearest]
            if abs(nearest - middle) > LEVEL_TOLERANCE:
                centre = level_point(bench, corner, middle, centre.nodes, sweep, gain, folder, parts, excused)
    return CornerWindow(corner, reference, gap, points, low, high, low_bound, high_bound, centre, excused)


def window_study(corners=CORNERS, jobs=MAX_JOBS, grid=None, folder=None):
    """Window of FBX levels at each corner, one corner to a job; the netlist is kept in `folder` when given."""
    mismatch.check_jobs(jobs)
    parts = stacked()
    with tempfile.TemporaryDirectory(prefix="kotori-window-") as scratch:
        netlist = window_netlist(folder or scratch)
        found = sim.each(lambda corner: corner_window(netlist, corner, grid, parts), list(corners), jobs)
    return dict(zip(corners, found))


# ------------------------------------------------------------------------------
# Offset samples
# ------------------------------------------------------------------------------

def run_sample(netlist, seed, nominal=False, names=OFFSET_FIGURES):
    """Offsets of one sample in mV, its op started from a temperature sweep of the same sample."""
    title, header, circuit, control = offset_bench(netlist, seed, nominal)
    label = f"seed {seed}"
    try:
        nodes = sim.settled_nodes_from_header(circuit, header, label, step=TEMPERATURE_STEP)
        output = sim.run(f"{title}\n{header}{circuit}{sim.nodeset(nodes)}{control}")
    except sim.SimulationError as error:
        raise OffsetError(f"{label}: {error}") from None
    run = parse_sample(output, seed, tuple(names) + tuple(SETTLED_NETS.values()))
    run["gap_net"], run["gap_mv"] = settle_gap(run, nodes, label)
    return run


def run_samples(count, base=mismatch.SEED_BASE, jobs=MAX_JOBS, netlist=None):
    """Each sample of seeds base to base + count - 1, in seed order."""
    with tempfile.TemporaryDirectory(prefix="kotori-offset-") as folder:
        netlist = netlist or path_netlist(folder)
        return mismatch.each_seed(lambda seed: run_sample(netlist, seed), count, base, jobs)


@dataclass(frozen=True)
class Spread:
    count: int
    mean: float
    sigma: float
    low: float
    high: float
    largest: float
    largest_ends: list


def spread(values):
    """Sample mean, sample standard deviation and the ends at SIGMAS of `values`."""
    mean, sigma, count = mismatch.mean_sigma(values)
    low, high = mean - SIGMAS * sigma, mean + SIGMAS * sigma
    largest, ends = mismatch.largest_end(low, high)
    return Spread(count, mean, sigma, low, high, largest, ends)


def worst_gap(samples):
    """Sample, net and mV of the op farthest from its own sweep."""
    if not samples:
        raise OffsetError("no samples")
    for seed, run in samples.items():
        finite(f"seed {seed} gap", run["gap_mv"])
    seed = max(samples, key=lambda seed: samples[seed]["gap_mv"])
    return seed, samples[seed]["gap_net"], samples[seed]["gap_mv"]


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

def path_size(text, label):
    """Kind and size in um of one device of the path netlist."""
    return mismatch.device_size(text, label, cell=PATH_CELL)


@dataclass(frozen=True)
class Transfer:
    fold: float          # V at the output per A into a folding node
    output: float        # V at the output per A into an output node
    share: float         # part of a folding-node current that the cascode passes
    degeneration: float  # part of a cascode's own current error that reaches its drain
    model_output: float  # output resistance of the model, one half of the load with the devices beside it
    model_gain: float    # input gm times share times model_output, beside the simulated gain


def transfers(op):
    """Output volts per ampere into a folding node and into an output node, from the op at tt.

    The folding node's own conductance is the sink, the feedback device and
    the input device. Each output sees one half of the load, the load source
    and the cascode's output conductance, degenerated by the folding node.
    The simulated stage gain over the input gm gives the folding-node
    transfer, and the model gives the cascode's share of it.
    """
    finite("hand figure", *(op[name] for name in HAND_FIGURES))
    if op["hand_load_r"] <= 0 or op["hand_input_gm"] <= 0 or op["hand_cascode_gm"] <= 0 or op["hand_gain"] <= 0:
        raise OffsetError("the hand calculation needs a positive load, input gm, cascode gm and stage gain")
    fold = op["hand_sink_gds"] + op["hand_feedback_gds"] + op["hand_input_gds"]
    cascode = op["hand_cascode_gm"] + op["hand_cascode_gmb"] + op["hand_cascode_gds"]
    g_out = 1 / op["hand_load_r"] + op["hand_source_gds"] + op["hand_cascode_gds"] * fold / (cascode + fold)
    entering = cascode / (1 + op["hand_cascode_gds"] / g_out)
    share = entering / (entering + fold)
    per_fold = op["hand_gain"] / op["hand_input_gm"]
    return Transfer(per_fold, per_fold / share, share, fold / (cascode + fold), 1 / g_out,
                    op["hand_input_gm"] * share / g_out)


@dataclass(frozen=True)
class Term:
    name: str
    size: object
    sigma_vt: float      # mV, one device
    sigma_beta: float    # relative, one device
    gm: float            # S, one device
    per_vt: float        # output mV per mV of threshold shift
    sigma_out: float     # mV at OUTP less OUTN, both sides


@dataclass(frozen=True)
class HandOffset:
    transfer: Transfer
    gain: float          # simulated stage-2 gain at 100 kHz
    terms: list

    @property
    def sigma(self):
        return math.sqrt(sum(term.sigma_out ** 2 for term in self.terms))

    def share(self, term):
        return (term.sigma_out / self.sigma) ** 2

    @property
    def dominant(self):
        return max(self.terms, key=lambda term: term.sigma_out)


def hand_offset(text, op, coefficients):
    """Sigma of OUTP less OUTN in mV from each stage-2 device's threshold and current factor, summed in power.

    A cascode passes its own error only as far as the folding node's
    conductance lets its source stay put.
    """
    transfer = transfers(op)
    terms = []
    for name, part, labels, node in TERMS:
        gm, current = op[f"hand_{part}_gm"], op[f"hand_{part}_ids"]
        if node == "fold":
            per_current = transfer.fold
        elif node == "output":
            per_current = transfer.output
        else:
            per_current = transfer.degeneration * transfer.output
        per_vt = gm * per_current
        sides, first = [], None
        for label in labels:
            size = path_size(text, label)
            table = coefficients[size.kind]
            sigma_vt = mismatch.pelgrom(table.a_vt, size.w, size.l, size.m)
            sigma_beta = mismatch.beta_sigma(table, size.w, size.l, size.m)
            sides.append((sigma_vt * per_vt) ** 2 + (sigma_beta * current * per_current * 1e3) ** 2)
            first = first or (size, sigma_vt, sigma_beta)
        terms.append(Term(name, first[0], first[1], first[2], gm, per_vt, math.sqrt(sum(sides))))
    return HandOffset(transfer, op["hand_gain"], terms)


def hand_op(netlist, seed=mismatch.SEED_BASE):
    """Hand figures of the offset bench with the nominal section, from its settled op."""
    return run_sample(netlist, seed, nominal=True, names=OFFSET_FIGURES + HAND_FIGURES)


def hand_agreement(sampled, hand, bound=HAND_RATIO):
    """Sampled sigma over hand sigma, and whether it lies within a factor `bound` either way."""
    finite("sigma", sampled, hand, bound)
    if sampled <= 0 or hand <= 0 or bound <= 1:
        raise OffsetError(f"sigmas {sampled!r}, {hand!r} and bound {bound!r} must be positive, the bound above 1")
    ratio = sampled / hand
    return ratio, 1 / bound <= ratio <= bound


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class OffsetStudy:
    hand: HandOffset
    nominal: dict         # the nominal run, offsets and hand figures
    samples: dict         # seed to run
    stage2: dict          # sample count to Spread of OUTP less OUTN
    stage1: dict          # sample count to Spread of S1P less S1N
    input2: dict          # sample count to Spread of S2P less S2N
    base: int


def offset_study(samples=SAMPLES, jobs=MAX_JOBS, base=mismatch.SEED_BASE, folder=None):
    """Hand calculation and seeded samples of the raw stage-2 offset at tt, the netlist kept in `folder` if given."""
    mismatch.check_jobs(jobs)
    coefficients = mismatch.read_coefficients()
    with tempfile.TemporaryDirectory(prefix="kotori-offset-") as scratch:
        netlist = path_netlist(folder or scratch)
        text = Path(netlist).read_text()
        nominal = hand_op(netlist)
        hand = hand_offset(text, nominal, coefficients)
        runs = run_samples(max(samples), base, jobs, netlist) if samples else {}
    return sampled_study(hand, nominal, runs, samples, base)


def sampled_study(hand, nominal, runs, samples=SAMPLES, base=mismatch.SEED_BASE):
    """Spreads over the first `count` seeds of `runs` for each count of `samples`."""
    seeds = list(runs)
    found = {name: {} for name in OFFSET_FIGURES}
    for count in samples:
        if count > len(seeds):
            raise OffsetError(f"{count} samples asked, {len(seeds)} run")
        for name in OFFSET_FIGURES:
            found[name][count] = spread(runs[seed][name] for seed in seeds[:count])
    return OffsetStudy(hand, nominal, runs, found["stage2_offset_mv"], found["stage1_offset_mv"],
                       found["input2_offset_mv"], base)


def failures(windows=None, offset=None):
    """Devices short on VBN, corners without a window, and sample counts whose sigma leaves the hand figure."""
    found = []
    for corner, window in (windows or {}).items():
        if window.excused:
            found.append(f"{corner}: {excused_text(window)} on VBN, below {HEADROOM_MV:g} mV and set aside")
        if window.low is None:
            found.append(f"{corner}: no window, {window.low_bound}")
    if offset is not None:
        for count, result in offset.stage2.items():
            ratio, agrees = hand_agreement(result.sigma, offset.hand.sigma)
            if not agrees:
                found.append(f"{count} samples: sigma {result.sigma:.2f} mV is {ratio:.2f} times the hand "
                             f"{offset.hand.sigma:.2f} mV, beyond a factor {HAND_RATIO:g}")
    return found


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def level_text(level):
    return "none" if level is None else f"{level:.3f}"


def excused_text(window):
    return ", ".join(f"{part} {value:.0f} mV" for part, value in (window.excused or {}).items())


def window_table(windows):
    rows = []
    for corner, window in windows.items():
        centre = window.centre_level
        rows.append([corner, f"{window.vbn:.3f}", level_text(window.low), window.low_bound, level_text(window.high),
                     window.high_bound, level_text(centre),
                     "" if centre is None else f"{(centre - window.vbn) * 1e3:+.0f}",
                     f"{window.reference.run['gain_1m_db']:.2f}", excused_text(window) or "none",
                     f"{window.sweep_gap[1]:.3f} ({window.sweep_gap[0]})"])
    return {"title": f"Window of the FBP and FBN level (both on FBX) with {HEADROOM_MV:g} mV or more of headroom at "
                     f"every stacked stage-2 device and the path gain at 1 MHz within {GAIN_DB:g} dB of its value "
                     f"on VBN, levels in V",
            "head": ["corner", "VBN", "low end", "set by", "high end", "set by", "centre", "centre less VBN mV",
                     "gain on VBN dB", "set aside, short on VBN", "op on VBN, gap to the sweep mV"],
            "rows": rows}


def edge_levels(window):
    """The reference, the window's ends and the first level outside on each side, in order of level."""
    chosen = {window.vbn}
    if window.low is not None:
        chosen |= {window.low, window.high}
    for end in (min(window.points), max(window.points)):
        if not window.points[end].verdict.inside:
            chosen.add(end)
    return sorted(chosen)


def edge_table(windows):
    rows = []
    for corner, window in windows.items():
        for level in edge_levels(window):
            verdict, run = window.points[level].verdict, window.points[level].run
            rows.append([corner, f"{level:.3f}" + (" (VBN)" if level == window.vbn else ""),
                         f"{verdict.least:.0f} ({', '.join(verdict.devices)})", f"{verdict.gain_change:+.2f}",
                         f"{run['feedback_ua']:.2f}", f"{run['cascode2_ua']:.2f}", f"{run['v_fp']:.3f}"]
                        + [f"{run[f'headroom_{part}']:.0f}" for part in FOLDING]
                        + ["inside" if verdict.inside else f"outside: {verdict.bound}"])
    return {"title": "Levels at the window's ends and the first level outside each, with the feedback and cascode "
                     "currents of one side in uA, the folding node FP in V and the headroom in mV of the devices "
                     "on it",
            "head": ["corner", "FBX V", "least headroom mV", "gain change dB", "feedback uA", "cascode uA", "FP"]
                    + list(FOLDING) + ["bounds"],
            "rows": rows}


def feedback_table(windows):
    rows = []
    for corner, window in windows.items():
        on_vbn = window.reference.run
        beside = [f"{on_vbn['gm_fb_us']:.2f}", f"{feedback_ratio(on_vbn):.3f}"]
        if window.centre is None:
            rows.append([corner, "none", "", "", "", "", ""] + beside)
            continue
        run = window.centre.run
        rows.append([corner, f"{window.centre_level:.3f}", f"{run['gm_fb_us']:.2f}", f"{run['feedback_ua']:.2f}",
                     f"{run['r_load_kohm']:.2f}", f"{1e3 / run['r_load_kohm']:.2f}", f"{window.ratio:.3f}"] + beside)
    return {"title": "Feedback device gm against the conductance of one half of the load at the window's centre, "
                     "and on VBN",
            "head": ["corner", "centre V", "gm one device uS", "feedback uA", "half load kOhm", "1 / half load uS",
                     "gm x half load", "gm on VBN uS", "gm x half load on VBN"],
            "rows": rows}


def window_tables(windows):
    return [window_table(windows), edge_table(windows), feedback_table(windows)]


def offset_table(study):
    rows = []
    for count in study.stage2:
        second, first = study.stage2[count], study.stage1[count]
        seeds = list(study.samples)[:count]
        seed, net, gap = worst_gap({seed: study.samples[seed] for seed in seeds})
        rows.append([str(count), f"{seeds[0]} to {seeds[-1]}", f"{second.mean:+.2f}", f"{second.sigma:.2f}",
                     f"{second.low:+.1f}", f"{second.high:+.1f}", f"{first.mean:+.2f}", f"{first.sigma:.2f}",
                     f"{first.low:+.1f}", f"{first.high:+.1f}", f"{study.input2[count].sigma * 1e3:.1f}",
                     f"{gap:.3f} (seed {seed}, {net})"])
    return {"title": f"Raw stage-2 output offset OUTP less OUTN at tt with FBP and FBN on VBN, beside the stage-1 "
                     f"offset S1P less S1N of the same samples, in mV, .options seed=N",
            "head": ["samples", "seeds", "stage 2 mean", "sigma", f"mean - {SIGMAS} sigma", f"mean + {SIGMAS} sigma",
                     "stage 1 mean", "sigma", f"mean - {SIGMAS} sigma", f"mean + {SIGMAS} sigma",
                     "S2P less S2N sigma uV", "largest op gap to its sweep mV"],
            "rows": rows}


def hand_table(study):
    hand = study.hand
    rows = []
    for term in hand.terms:
        rows.append([term.name, term.size.text, f"{term.sigma_vt:.3f}", f"{term.sigma_beta * 100:.2f}",
                     f"{term.gm * 1e6:.1f}", f"{term.per_vt:.2f}", f"{term.sigma_out:.2f}", f"{hand.share(term):.1%}"])
    rows.append([COMMON, "", "", "", "", "common", "0", "0.0%"])
    rows.append(["total", "", "", "", "", "", f"{hand.sigma:.2f}", ""])
    rows.append([f"{SIGMAS} sigma", "", "", "", "", "", f"{SIGMAS * hand.sigma:.1f}", ""])
    transfer = hand.transfer
    return {"title": f"Hand calculation of the raw stage-2 offset sigma at tt, both sides summed in power (W/L in "
                     f"um; {transfer.fold / 1e3:.1f} kOhm from a folding node and {transfer.output / 1e3:.1f} kOhm "
                     f"from an output, from the simulated stage gain {hand.gain:.2f}; the folding-node model gives "
                     f"{transfer.model_gain:.2f} with {transfer.model_output / 1e3:.1f} kOhm at an output)",
            "head": ["term", "W/L x m", "sigma VT mV", "sigma beta %", "gm uS", "output mV per mV VT",
                     "sigma at OUTP-OUTN mV", "share of the power"],
            "rows": rows}


def beside_table(study):
    rows = []
    for count, result in study.stage2.items():
        ratio, agrees = hand_agreement(result.sigma, study.hand.sigma)
        rows.append([str(count), f"{result.sigma:.2f}", f"{study.hand.sigma:.2f}", f"{ratio:.3f}",
                     "within" if agrees else "outside"])
    return {"title": f"Sampled stage-2 sigma beside the hand figure, held within a factor {HAND_RATIO:g} either way",
            "head": ["samples", "sampled sigma mV", "hand sigma mV", "sampled over hand", "agreement"],
            "rows": rows}


def offset_tables(study):
    return [offset_table(study), hand_table(study), beside_table(study)]
