# ==============================================================================
# pseudo_stack.py    pseudo_res stacks under the input gate current
# ==============================================================================

import io
import math
import re
import tempfile
from pathlib import Path

from .. import sim
from ..blocks.capsense_amp import sizing
from ..primitives import PseudoResistor

DECK         = Path(__file__).resolve().parents[2] / "benches" / "pseudo_res" / "stack.sp"
INCLUDE      = "pseudo_stack.spice"
COUNTS       = (1, 4, 12)
GATE_LEVEL   = 0.60
ACROSS       = 0.2
STRETCH_GOHM = 10.0
SERVO_LIMIT  = 1e-4
MAX_JOBS     = 2

LEVEL = re.compile(r"^\.param vg=(\S+)$", re.MULTILINE)

# Printed once by the operating point and the .tf at it, then once for each
# polarity of the stack alone (+0.2 V first).
FIGURES = {"gate_pa": 1, "drop_v": 1, "bias_v": 1, "gate_v": 1, "source_v": 1, "drain_v": 1,
           "r_op_gohm": 1, "r_gohm": 2}


class StackError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlists and deck
# ------------------------------------------------------------------------------

def spice(module):
    import hdl21 as h

    buffer = io.StringIO()
    h.netlist(module, buffer, fmt="spice")
    return buffer.getvalue()


def stack_module(count, cell=None):
    """count pseudo_res cells in series from A to B, the A side of each toward A."""
    import hdl21 as h

    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ValueError(f"count = {count!r} must be a whole number of cells, 1 or more")
    pseudo = PseudoResistor(**(cell or sizing.SENSE_PSEUDO_RES)).module()

    @h.module
    class pseudo_stack:
        A, B, VSS = h.Inout(), h.Inout(), h.Inout()

    nodes = [pseudo_stack.A] + [h.Signal(name=f"n{index}") for index in range(1, count)] + [pseudo_stack.B]
    for index in range(1, count):
        setattr(pseudo_stack, f"n{index}", nodes[index])
    for index in range(count):
        setattr(pseudo_stack, f"x{index + 1}", pseudo(A=nodes[index], B=nodes[index + 1], VSS=pseudo_stack.VSS))
    return pseudo_stack


def input_module(device=None):
    """One stage-1 input device with its bulk on VSS."""
    import hdl21 as h
    from ..blocks.capsense_amp.stage1 import transistor
    from ..primitives.array import Device

    device = device or sizing.stage1_sizes().input
    unit = Device("m1", "D", "G", "S", device.finger, device.l, 1, device.fingers)

    @h.module
    class stage1_input:
        D, G, S, VSS = h.Inout(), h.Inout(), h.Inout(), h.Inout()

    stage1_input.m1 = transistor(device.kind, unit)(
        d=stage1_input.D, g=stage1_input.G, s=stage1_input.S, b=stage1_input.VSS)
    return stage1_input


def netlist(count, cell=None, device=None):
    return spice(stack_module(count, cell)) + spice(input_module(device)) + f".param count={count}\n"


def deck(corner, level=GATE_LEVEL):
    """The bench with the corner header after its title line and G's target at level."""
    text = DECK.read_text()
    found = LEVEL.findall(text)
    if len(found) != 1:
        raise StackError(f"{DECK.name}: .param vg set {len(found)} times, expected once")
    if text.splitlines().count(f".param across={ACROSS:g}") != 1:
        raise StackError(f"{DECK.name}: expected .param across={ACROSS:g} once, as the tables label it")
    if not (isinstance(level, (int, float)) and math.isfinite(level)):
        raise ValueError(f"level = {level!r} is not a finite voltage")
    text = LEVEL.sub(f".param vg={level:g}", text)
    title, rest = text.split("\n", 1)
    return f"{title}\n{sim.header(corner)}{rest}"


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def parse(output, count, corner, level=GATE_LEVEL):
    label = f"stack of {count} {corner}"
    found = sim.counted(output, FIGURES, label)
    figure = {name: values[0] for name, values in found.items()}

    if abs(figure["gate_v"] - level) > SERVO_LIMIT:
        raise StackError(f"{label}: G at {figure['gate_v']:.6g} V, the servo missed {level:g} V")
    for name in ("r_op_gohm", "r_gohm"):
        for value in found[name]:
            if not value > 0:
                raise StackError(f"{label}: {name} is {value:.4g}, expected a positive resistance")

    forward, reverse = found["r_gohm"]
    lower = min(forward, reverse)
    return {
        "count": count,
        "corner": corner,
        "level": level,
        "gate_pa": figure["gate_pa"],
        "drop_v": figure["drop_v"],
        "bias_v": figure["bias_v"],
        "source_v": figure["source_v"],
        "drain_v": figure["drain_v"],
        "r_op_gohm": figure["r_op_gohm"],
        "r_forward_gohm": forward,
        "r_reverse_gohm": reverse,
        "r_lower_gohm": lower,
        "vdd": sim.CORNERS[corner][1],
    }


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def measure(count, corner, level=GATE_LEVEL, text=None):
    text = text or netlist(count)
    with tempfile.TemporaryDirectory(prefix="kotori-stack-") as folder:
        (Path(folder) / INCLUDE).write_text(text)
        try:
            output = sim.run(deck(corner, level), folder=Path(folder))
        except sim.SimulationError as error:
            raise sim.SimulationError(f"stack of {count} {corner}: {error}") from None
    return parse(output, count, corner, level)


def sweep(counts=COUNTS, corners=tuple(sim.CORNERS), level=GATE_LEVEL, jobs=MAX_JOBS):
    if not 1 <= jobs <= MAX_JOBS:
        raise ValueError(f"jobs = {jobs!r} is outside 1 to {MAX_JOBS}")

    # Hdl21 netlists here, outside the worker threads
    texts = {count: netlist(count) for count in counts}
    pairs = [(count, corner) for count in counts for corner in corners]
    return sim.each(lambda pair: measure(pair[0], pair[1], level, texts[pair[0]]), pairs, jobs)


# ------------------------------------------------------------------------------
# Picks
# ------------------------------------------------------------------------------

def extreme(figures, largest=False):
    """Lowest (or largest) value of a mapping and every key that reaches it, in the mapping's order."""
    if not figures:
        raise StackError("no figures to pick from")
    for key, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StackError(f"cannot pick from {key}: {value!r}")
    best = max(figures.values()) if largest else min(figures.values())
    return best, [key for key, value in figures.items() if value == best]


def stretch_worst(rows):
    """Lowest resistance of the stack alone over every corner and both polarities, as (GOhm, [(corner, sign)])."""
    figures = {}
    for row in rows:
        figures[(row["corner"], +1)] = row["r_forward_gohm"]
        figures[(row["corner"], -1)] = row["r_reverse_gohm"]
    return extreme(figures)


def largest_drop(rows):
    return extreme({row["corner"]: row["drop_v"] for row in rows}, largest=True)


def meets_stretch(r_gohm):
    if isinstance(r_gohm, bool) or not isinstance(r_gohm, (int, float)) or not math.isfinite(r_gohm):
        raise StackError(f"cannot judge {r_gohm!r} against {STRETCH_GOHM:g} GOhm")
    return r_gohm >= STRETCH_GOHM


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def polarity(sign):
    return f"{'+' if sign > 0 else '-'}{ACROSS:g} V"


def tables(rows):
    """Operating points and the stretch figure of every stack, as table dicts."""
    if not rows:
        raise StackError("no stack results")
    cell = sizing.SENSE_PSEUDO_RES
    device = sizing.stage1_sizes().input
    level = rows[0]["level"]

    operating = {
        "title": f"Stack of N cells of w {cell['w']:g} um l {cell['l']:g} um under the gate current of one input "
                 f"device ({device.fingers} x {device.finger:g} um, l {device.l:g} um), G held at {level:g} V; "
                 f"stack alone at {ACROSS:g} V across, GOhm",
        "head": ["N", "corner", "gate pA", "A (V)", "A less G (V)", "A above vdd", "R at op (GOhm)",
                 f"alone +{ACROSS:g} V", f"alone -{ACROSS:g} V", "lower"],
        "rows": [[str(row["count"]), row["corner"], f"{row['gate_pa']:.3g}", f"{row['bias_v']:.3f}",
                  f"{row['drop_v']:.3f}", "yes" if row["bias_v"] > row["vdd"] else "no",
                  f"{row['r_op_gohm']:.3g}", f"{row['r_forward_gohm']:.3g}", f"{row['r_reverse_gohm']:.3g}",
                  f"{row['r_lower_gohm']:.3g}"] for row in rows],
    }

    stretch = {
        "title": f"Stretch row pseudo_resistance for the stack, {STRETCH_GOHM:g} GOhm or more at {ACROSS:g} V",
        "head": ["N", "worst corner", "polarity", "R (GOhm)", "short by", "largest drop (V)", "at"],
        "rows": [],
    }
    by_count = {}
    for row in rows:
        by_count.setdefault(row["count"], []).append(row)
    for count, group in by_count.items():
        worst, picks = stretch_worst(group)
        drop, places = largest_drop(group)
        stretch["rows"].append([str(count), ", ".join(dict.fromkeys(corner for corner, _ in picks)),
                                ", ".join(dict.fromkeys(polarity(sign) for _, sign in picks)), f"{worst:.3g}",
                                "met" if meets_stretch(worst) else f"{STRETCH_GOHM / worst:.3g}x",
                                f"{drop:.3f}", ", ".join(places)])
    return [operating, stretch]
