# ==============================================================================
# stage2_loops.py    stage-2 load loop, power-up and reference start-up
# ==============================================================================

import math
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import sim
from ..blocks.capsense_amp.stage2 import Path as SignalPath
from .bias_loops import (BAND, OP_TOLERANCE, PM_AIM, LoopError, all_corners, check_corners, check_jobs, loop_margin,
                         meets_aim, read_waves, replace_once, settling_time, worst)

ROOT          = Path(__file__).resolve().parents[2]
BENCHES       = ROOT / "benches" / "stage2"
LOOP_BENCH    = BENCHES / "loop.sp"
POWERUP_BENCH = BENCHES / "powerup.sp"
STARTUP_BENCH = BENCHES / "startup.sp"
PATH_INCLUDE  = ".include ../../build/netlists/capsense_path.spice"
LOOP_INCLUDE  = ".include ../../build/netlists/capsense_path_loop.spice"
PATH_NAME     = "capsense_path.spice"
LOOP_CELL     = "capsense_path_loop"
LOOP_NAME     = "capsense_path_loop.spice"
POWERUP_TRAN  = "tran 4u 40m 0 4u"
STARTUP_TRAN  = "tran 20n 200u 0 20n"
RAMP_LINE     = ".param ramp=1u"

MAX_JOBS      = 3
SWEEP_STEP    = 5.0     # C
HAND_FACTOR   = 1.4     # DC loop gain against the hand figure, either way
HOLD_SHARE    = 0.5     # every node must settle within this share of the run
START_SHARE   = 0.9     # unit-branch current at the end of a start-up run over the settled one

# power-up run: stop time and maximum step
POWERUP_RUN   = (40e-3, 4e-6)    # s

# start-up runs: VDD ramp, stop time and maximum step
FAST_START    = (1e-6, 200e-6, 20e-9)    # s
SLOW_START    = (1e-3, 2e-3, 200e-9)     # s
HARDEST       = 3       # corners given the slow ramp, by their fast start-up time

# the opened gate: the sense device's gate goes to CM2_GATE, and both nets become ports
SENSE_DEVICE  = "mn_cm2_sense"
DRIVING_NET   = "VMID"
GATE_NET      = "CM2_GATE"

LOOP_LEVELS = {
    "op_vmid_v": "vmid",
    "op_outp_v": "outp",
    "op_outn_v": "outn",
    "op_vbp2_v": "xdut.vbp2",
    "op_cl2_v":  "xdut.cl2",
}
LOOP_FIGURES = ("loop_dc_db", "loop_decade_db", "loop_low_deg", "loop_ugf_hz", "loop_pm_deg",
                "loop_ugf_last_hz", "loop_pm_last_deg")
HAND_FIGURES = ("gm_sense_us", "gm_ref_us", "gds_mirror_p_us", "gds_mirror_n_us", "gm_source_us", "gds_source_us",
                "gm_cascode_us", "gmb_cascode_us", "gds_cascode_us", "gds_fold_us")

# power-up nodes: wrdata column, op figure and settled-node name
NODES = {
    "S2P":  ("v(xdut.s2p)",  "op_s2p_v",  "xdut.s2p"),
    "S2N":  ("v(xdut.s2n)",  "op_s2n_v",  "xdut.s2n"),
    "VT2":  ("v(xdut.vt2)",  "op_vt2_v",  "xdut.vt2"),
    "VGR":  ("v(xdut.vgr)",  "op_vgr_v",  "xdut.vgr"),
    "CS":   ("v(xdut.cs)",   "op_cs_v",   "xdut.cs"),
    "FP":   ("v(xdut.fp)",   "op_fp_v",   "xdut.fp"),
    "FN":   ("v(xdut.fn)",   "op_fn_v",   "xdut.fn"),
    "OUTP": ("v(outp)",      "op_outp_v", "outp"),
    "OUTN": ("v(outn)",      "op_outn_v", "outn"),
    "VBP2": ("v(xdut.vbp2)", "op_vbp2_v", "xdut.vbp2"),
    "VMID": ("v(xdut.vmid)", "op_vmid_v", "xdut.vmid"),
    "VBPR": ("v(xdut.vbpr)", "op_vbpr_v", "xdut.vbpr"),
}

START_FIGURES = ("op_unit_ua", "op_tail2_ua")
START_COLUMNS = ("unit_ua", "tail2_ua", "v(vdd)")
POWERUP_FILE  = "powerup.txt"
STARTUP_FILE  = "startup.txt"
POWERUP_PART  = "* power-up from VDD = 0"
STARTUP_PART  = "* start-up from VDD = 0"


# ------------------------------------------------------------------------------
# Opened path
# ------------------------------------------------------------------------------

def opened(found):
    """The path's parts with the gate of the sense device moved from VMID to CM2_GATE."""
    changed = []
    for index, part in enumerate(found):
        if SENSE_DEVICE not in part.devices.values():
            continue
        label = next(name for name, device in part.devices.items() if device == SENSE_DEVICE)
        devices = {device.name: device for device in part.primitive.devices()}
        gate = devices[label].g
        if part.nets.get(gate) != DRIVING_NET:
            raise LoopError(f"the gate of {SENSE_DEVICE} is on {part.nets.get(gate)}, not {DRIVING_NET}")
        sharing = [name for name, device in devices.items() if device.g == gate and name != label]
        if sharing:
            raise LoopError(f"{part.instance}: {', '.join(sharing)} share the gate of {SENSE_DEVICE}")
        changed.append((index, part._replace(nets={**part.nets, gate: GATE_NET})))
    if len(changed) != 1:
        raise LoopError(f"the path holds {len(changed)} devices {SENSE_DEVICE}, expected 1")
    if any(GATE_NET in part.nets.values() for part in found):
        raise LoopError(f"the path has a net {GATE_NET} already")
    index, part = changed[0]
    return found[:index] + [part] + found[index + 1:]


class LoopPath(SignalPath):
    """The signal path with the load loop opened at the gate of mn_cm2_sense."""

    cell_name = LOOP_CELL

    def __init__(self):
        super().__init__()
        self.parts = opened(self.parts)
        self.ports = self.ports + (DRIVING_NET, GATE_NET)


def write_netlists(folder):
    """The closed and the opened path netlists in `folder`, as make netlists writes them."""
    folder = Path(folder)
    return SignalPath().write_netlist(folder / PATH_NAME), LoopPath().write_netlist(folder / LOOP_NAME)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def bench_lines(bench, include, netlist):
    """The bench with its include line naming `netlist`."""
    lines = Path(bench).read_text().splitlines()
    if lines.count(include) != 1:
        raise LoopError(f"{bench} must hold the line {include!r} exactly once")
    if lines.count(f".options {sim.OPTIONS}") != 1:
        raise LoopError(f"{bench} must hold the line '.options {sim.OPTIONS}' exactly once")
    if lines.count(".control") != 1:
        raise LoopError(f"{bench} must hold one .control block")
    return [f".include {Path(netlist).resolve()}" if line == include else line for line in lines]


def with_corner(lines, corner):
    """The bench with its tt corner lines replaced by those of `corner`."""
    start, end = sim.corner_span(lines)
    return lines[:start] + sim.header(corner).splitlines() + lines[end:]


def circuit(bench, include, netlist):
    """Element lines of a bench, as sim.settled_nodes takes them."""
    lines = bench_lines(bench, include, netlist)
    start, end = sim.corner_span(lines)
    body = lines[1:start] + lines[end:lines.index(".control")]
    kept = [line for line in body
            if line.strip() and not line.lstrip().startswith("*") and not line.lower().startswith((".options", ".end"))]
    return "\n".join(kept) + "\n"


def deck(bench, include, netlist, corner, nodes, changes=()):
    """A bench at `corner` whose op starts from `nodes`, with each (old line, new line) of `changes` made."""
    lines = with_corner(bench_lines(bench, include, netlist), corner)
    for old, new in changes:
        lines = replace_once(lines, lambda line, old=old: line.strip() == old, [new], repr(old))
    options = f".options {sim.OPTIONS}"
    lines = replace_once(lines, lambda line: line == options, sim.nodeset(nodes).splitlines() + [options],
                         repr(options))
    return "\n".join(lines) + "\n"


def sections(text, marker):
    """The op section of a deck, and its transient section run alone without the nodesets.

    The transient section starts at the `marker` line and takes the control
    block's settings ahead of its op.
    """
    lines = text.splitlines()
    control, end = lines.index(".control"), lines.index(".endc")
    if lines.count(marker) != 1 or not control < lines.index(marker) < end:
        raise LoopError(f"the control block must hold the line {marker!r} exactly once")
    ops = [index for index in range(control, end) if lines[index].strip() == "op"]
    if len(ops) != 1:
        raise LoopError(f"the control block holds {len(ops)} op lines, expected 1")
    split = lines.index(marker)
    op = lines[:split] + lines[end:]
    transient = ([line for line in lines[:control] if not line.startswith(".nodeset")]
                 + lines[control:ops[0]] + lines[split:])
    return "\n".join(op) + "\n", "\n".join(transient) + "\n"


def tran_line(stop, step):
    return f"tran {step:.6g} {stop:.6g} 0 {step:.6g}"


def check_levels(op, names, nodes, label, tolerance=OP_TOLERANCE):
    """Each op level of `names` (figure to node) must repeat the settled one."""
    for name, node in names.items():
        if node not in nodes:
            raise LoopError(f"{label}: the settled nodes hold no {node}")
        if abs(op[name] - nodes[node]) > tolerance:
            raise LoopError(f"{label}: the op puts {node} at {op[name]:.6f} V, the settled point at "
                            f"{nodes[node]:.6f} V")


def printed(output, names, label):
    """Figures of `names`, each printed once by an op that did not fall back."""
    return {name: found[0] for name, found in sim.counted(output, dict.fromkeys(names, 1), label).items()}


def run_split(text, marker, table, label):
    """Op output, and the wrdata `table` of the transient section, of a deck split at `marker`."""
    op, transient = sections(text, marker)
    output = sim.run(op)
    folder = Path(tempfile.mkdtemp(prefix="kotori-stage2-tran-"))
    try:
        sim.counted(sim.run(transient, folder), {}, f"{label}, op at VDD = 0")
        path = folder / table
        if not path.is_file():
            raise LoopError(f"{label}: the run wrote no {table}")
        return output, path.read_text()
    finally:
        shutil.rmtree(folder, ignore_errors=True)


# ------------------------------------------------------------------------------
# Load loop
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class LoopResult:
    corner: str
    dc_db: float
    ugf_hz: float
    pm_deg: float
    hand_db: float
    op: dict


def parse_loop(output, corner):
    """Loop figures, op levels and small-signal parameters of one run; the op must not fall back."""
    label = f"{corner} load loop"
    values = printed(output, list(LOOP_LEVELS) + list(LOOP_FIGURES) + list(HAND_FIGURES), label)

    pm = loop_margin(values, label)
    hand = {name: values[name] for name in HAND_FIGURES}
    return LoopResult(corner, values["loop_dc_db"], values["loop_ugf_last_hz"], pm,
                      20 * math.log10(hand_gain(hand)), {name: values[name] for name in LOOP_LEVELS})


def hand_gain(hand):
    """DC loop gain from the op: the pair into VBP2, then the load sources into the outputs.

    Both drain currents of the pair reach VBP2 through their mirrors, whose
    outputs alone load it. The load resistor carries no common-mode current,
    so at DC each output sees only its source and the cascode, which the
    folding node degenerates.
    """
    values = [hand[name] for name in HAND_FIGURES]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise LoopError(f"the hand gain needs positive parameters, got {hand!r}")
    pair = 2 * hand["gm_sense_us"] * hand["gm_ref_us"] / (hand["gm_sense_us"] + hand["gm_ref_us"])
    control = hand["gds_mirror_p_us"] + hand["gds_mirror_n_us"]
    cascode = hand["gm_cascode_us"] + hand["gmb_cascode_us"] + hand["gds_cascode_us"]
    cascode_out = hand["gds_cascode_us"] * hand["gds_fold_us"] / (cascode + hand["gds_fold_us"])
    return pair / control * hand["gm_source_us"] / (hand["gds_source_us"] + cascode_out)


def hand_ratio(result):
    """DC loop gain over the hand figure."""
    return 10 ** ((result.dc_db - result.hand_db) / 20)


def hand_agrees(result, factor=HAND_FACTOR):
    return 1 / factor <= hand_ratio(result) <= factor


def loop_deck(netlist, corner, nodes):
    return deck(LOOP_BENCH, LOOP_INCLUDE, netlist, corner, nodes)


def corner_loop(netlist, corner):
    nodes = sim.settled_nodes(circuit(LOOP_BENCH, LOOP_INCLUDE, netlist), corner, step=SWEEP_STEP)
    result = parse_loop(sim.run(loop_deck(netlist, corner, nodes)), corner)
    check_levels(result.op, LOOP_LEVELS, nodes, f"{corner} load loop")
    return result


def loop_results(corners=None, jobs=MAX_JOBS):
    """Load-loop figures at each corner."""
    check_jobs(jobs)
    corners = check_corners(corners or all_corners())
    with tempfile.TemporaryDirectory(prefix="kotori-stage2-loop-") as folder:
        _, netlist = write_netlists(folder)
        return sim.each(lambda corner: corner_loop(netlist, corner), corners, jobs)


# ------------------------------------------------------------------------------
# Power-up
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class PowerUp:
    corner: str
    stop: float
    step: float
    times: dict      # node to settling time in s
    distance: dict   # node to the last value less the settled one in V


def powerup_deck(netlist, corner, nodes, stop, step):
    return deck(POWERUP_BENCH, PATH_INCLUDE, netlist, corner, nodes, [(POWERUP_TRAN, tran_line(stop, step))])


def settle_nodes(waves, final, stop, label):
    """Settling time and last distance of each node; a node that leaves the band late or ends outside it fails."""
    times, distance = {}, {}
    for node, (column, _, _) in NODES.items():
        time = settling_time(waves["time"], waves[column], final[node])
        distance[node] = waves[column][-1] - final[node]
        if time is None:
            raise LoopError(f"{label}: {node} ends {distance[node] * 1e3:+.3f} mV from its settled level")
        if time > HOLD_SHARE * stop:
            raise LoopError(f"{label}: {node} settles at {time * 1e3:.4g} ms, past {HOLD_SHARE:g} of the "
                            f"{stop * 1e3:.4g} ms run")
        times[node] = time
    return times, distance


def parse_powerup(output, table, nodes, stop, label):
    op = printed(output, [figure for _, figure, _ in NODES.values()], label)
    check_levels(op, {figure: node for _, figure, node in NODES.values()}, nodes, label)
    final = {name: op[figure] for name, (_, figure, _) in NODES.items()}
    waves = read_waves(table, [column for column, _, _ in NODES.values()])
    return settle_nodes(waves, final, stop, label)


def corner_powerup(netlist, corner, stop, step):
    label = f"{corner} power-up"
    nodes = sim.settled_nodes(circuit(POWERUP_BENCH, PATH_INCLUDE, netlist), corner, step=SWEEP_STEP)
    output, table = run_split(powerup_deck(netlist, corner, nodes, stop, step), POWERUP_PART, POWERUP_FILE, label)
    times, distance = parse_powerup(output, table, nodes, stop, label)
    return PowerUp(corner, stop, step, times, distance)


def powerup_results(corners=("ss_cold", "ff_hot"), jobs=2, run=POWERUP_RUN):
    """Settling of the stage-2 nodes from VDD = 0 at each corner, in one run of fixed stop time and step."""
    check_jobs(jobs)
    corners = check_corners(corners)
    stop, step = run
    with tempfile.TemporaryDirectory(prefix="kotori-stage2-powerup-") as folder:
        netlist, _ = write_netlists(folder)
        return sim.each(lambda corner: corner_powerup(netlist, corner, stop, step), corners, jobs)


# ------------------------------------------------------------------------------
# Reference start-up
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class StartUp:
    corner: str
    ramp: float
    stop: float
    step: float
    settled_ua: float   # unit branch of the op
    last_ua: float      # unit branch at the end of the run
    time: float         # s, from which the unit branch stays at START_SHARE of settled or more
    vdd: float          # V at that time
    tail_share: float   # tail current at the end of the run over the settled one

    @property
    def share(self):
        return self.last_ua / self.settled_ua


def startup_deck(netlist, corner, nodes, ramp, stop, step):
    return deck(STARTUP_BENCH, PATH_INCLUDE, netlist, corner, nodes,
                [(RAMP_LINE, f".param ramp={ramp:.6g}"), (STARTUP_TRAN, tran_line(stop, step))])


def started(times, currents, settled, share=START_SHARE):
    """Time from which the current stays at `share` of `settled` or more; None when the last one is below."""
    if not times or len(times) != len(currents):
        raise LoopError(f"{len(times)} times and {len(currents)} currents")
    if not settled > 0:
        raise LoopError(f"the settled current is {settled!r} uA")
    below = [index for index, current in enumerate(currents) if current < share * settled]
    if not below:
        return times[0]
    if below[-1] == len(currents) - 1:
        return None
    return times[below[-1] + 1]


def parse_startup(output, table, corner, ramp, stop, step):
    label = f"{corner} start-up, {ramp * 1e6:g} us ramp"
    op = printed(output, START_FIGURES, label)
    settled = op["op_unit_ua"]
    if not op["op_tail2_ua"] > 0:
        raise LoopError(f"{label}: the settled tail current is {op['op_tail2_ua']!r} uA")
    waves = read_waves(table, list(START_COLUMNS))
    time = started(waves["time"], waves["unit_ua"], settled)
    last = waves["unit_ua"][-1]
    if time is None:
        raise LoopError(f"{label}: the unit branch ends at {last:.4g} uA, {last / settled * 100:.1f} % of the "
                        f"settled {settled:.4g} uA, under {START_SHARE * 100:g} %")
    vdd = waves["v(vdd)"][waves["time"].index(time)]
    return StartUp(corner, ramp, stop, step, settled, last, time, vdd, waves["tail2_ua"][-1] / op["op_tail2_ua"])


def corner_startup(netlist, corner, run):
    ramp, stop, step = run
    nodes = sim.settled_nodes(circuit(STARTUP_BENCH, PATH_INCLUDE, netlist), corner, step=SWEEP_STEP)
    output, table = run_split(startup_deck(netlist, corner, nodes, ramp, stop, step), STARTUP_PART, STARTUP_FILE,
                              f"{corner} start-up")
    return parse_startup(output, table, corner, ramp, stop, step)


def startup_results(corners=None, jobs=MAX_JOBS, run=FAST_START):
    """Start-up of the reference from a VDD ramp at each corner."""
    check_jobs(jobs)
    corners = check_corners(corners or all_corners())
    with tempfile.TemporaryDirectory(prefix="kotori-stage2-startup-") as folder:
        netlist, _ = write_netlists(folder)
        return sim.each(lambda corner: corner_startup(netlist, corner, run), corners, jobs)


def hardest(results, count=HARDEST):
    """Corners of the `count` longest start-up times, longest first; ties keep the given order."""
    if not results:
        raise LoopError("no start-up results to pick from")
    ordered = sorted(results, key=lambda result: -result.time)
    return [result.corner for result in ordered[:count]]


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def verdict(pm):
    return "meets" if meets_aim(pm) else "misses"


def loop_table(results):
    rows = []
    for result in results:
        rows.append([result.corner, f"{result.dc_db:.2f}", f"{result.hand_db:.2f}", f"{hand_ratio(result):.3f}",
                     f"{result.ugf_hz / 1e6:#.3g}", f"{result.pm_deg:.1f}", verdict(result.pm_deg)])
    dc_corner, dc = worst({result.corner: result.dc_db for result in results})
    ugf_corner, ugf = worst({result.corner: result.ugf_hz for result in results})
    pm_corner, pm = worst({result.corner: result.pm_deg for result in results})
    rows.append(["worst", f"{dc:.2f} ({dc_corner})", "", "", f"{ugf / 1e6:#.3g} ({ugf_corner})",
                 f"{pm:.1f} ({pm_corner})", verdict(pm)])
    return {"title": f"Stage-2 load common-mode loop, opened at the gate of {SENSE_DEVICE}, tuning pair off",
            "head": ["corner", "DC loop gain dB", "hand dB", "gain over hand", "unity gain MHz",
                     "phase margin deg", f"aim {PM_AIM:g} deg"],
            "rows": rows}


def powerup_table(results):
    rows = []
    for result in results:
        rows.append([result.corner, f"{result.stop * 1e3:.4g}", f"{result.step * 1e6:.4g}"]
                    + [f"{result.times[node] * 1e6:.3g}" for node in NODES])
    longest = ["longest", "", ""]
    for node in NODES:
        corner, time = worst({result.corner: result.times[node] for result in results}, least=False)
        longest.append(f"{time * 1e6:.3g} ({corner})")
    rows.append(longest)
    return {"title": f"Stage-2 settling from VDD = 0 to within {BAND * 1e3:g} mV of the settled op, us",
            "head": ["corner", "run ms", "max step us"] + list(NODES), "rows": rows}


def distance_table(results):
    rows = [[result.corner] + [f"{result.distance[node] * 1e6:+.2f}" for node in NODES] for result in results]
    largest = ["largest"]
    for node in NODES:
        corner, _ = worst({result.corner: abs(result.distance[node]) for result in results}, least=False)
        value = next(result.distance[node] for result in results if result.corner == corner)
        largest.append(f"{value * 1e6:+.2f} ({corner})")
    rows.append(largest)
    return {"title": "Last value of the power-up run less the settled op, uV",
            "head": ["corner"] + list(NODES), "rows": rows}


def startup_table(results):
    rows = []
    for result in results:
        rows.append([result.corner, f"{result.ramp * 1e6:g}", f"{result.stop * 1e6:g}", f"{result.step * 1e9:g}",
                     f"{result.settled_ua:.3f}", f"{result.share * 100:.1f}", f"{result.time * 1e6:.3g}",
                     f"{result.vdd:.3f}", f"{result.tail_share * 100:.1f}"])
    for ramp in sorted({result.ramp for result in results}):
        chosen = [result for result in results if result.ramp == ramp]
        share_corner, share = worst({result.corner: result.share for result in chosen})
        time_corner, time = worst({result.corner: result.time for result in chosen}, least=False)
        rows.append([f"worst, {ramp * 1e6:g} us ramp", "", "", "", "", f"{share * 100:.1f} ({share_corner})",
                     f"{time * 1e6:.3g} ({time_corner})", "", ""])
    return {"title": f"Reference start-up from a VDD ramp, unit branch mp_ref_unit held at {START_SHARE * 100:g} % "
                     f"of its settled op current or more",
            "head": ["corner", "ramp us", "run us", "max step ns", "settled unit uA", "last %", "held from us",
                     "VDD then V", "tail last %"],
            "rows": rows}


def loop_tables(corners=None, jobs=MAX_JOBS):
    return [loop_table(loop_results(corners, jobs))]


def powerup_tables(corners=("ss_cold", "ff_hot"), jobs=2):
    results = powerup_results(corners, jobs)
    return [powerup_table(results), distance_table(results)]


def startup_tables(corners=None, jobs=MAX_JOBS, slow_corners=None):
    """Start-up on the fast ramp at each corner, then on the slow ramp at the hardest ones or those given."""
    fast = startup_results(corners, jobs, FAST_START)
    slow = startup_results(slow_corners or hardest(fast), jobs, SLOW_START)
    return [startup_table(fast + slow)]


def loop_misses(results):
    """Corners where the load loop's phase margin falls under the aim, one line each."""
    return [f"{result.corner}: load loop phase margin {result.pm_deg:.1f} deg under {PM_AIM:g} deg"
            for result in results if not meets_aim(result.pm_deg)]


def study(corners=None, jobs=MAX_JOBS):
    """Every table of the stage-2 loops and the phase-margin misses: the load loop and start-up at `corners`,
    power-up at ss_cold and ff_hot."""
    corners = check_corners(corners or all_corners())
    powerup_corners = [corner for corner in ("ss_cold", "ff_hot") if corner in corners]
    results = loop_results(corners, jobs)
    tables = [loop_table(results)]
    if powerup_corners:
        tables += powerup_tables(powerup_corners, min(jobs, len(powerup_corners)))
    return tables + startup_tables(corners, jobs), loop_misses(results)


def study_tables(corners=None, jobs=MAX_JOBS):
    return study(corners, jobs)[0]
