#!/usr/bin/env python3
# ==============================================================================
# study_pseudo_res.py    pseudo-resistor resistance, noise and capacitance sweep
# ==============================================================================

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kotori_cells import pdk, sim  # noqa: E402
from kotori_cells.tables import markdown, plain  # noqa: E402
from kotori_cells.blocks.capsense_amp import sizing  # noqa: E402
from kotori_cells.design import pseudo_stack  # noqa: E402
from kotori_cells.primitives import PseudoResistor  # noqa: E402

SIZES           = ((0.15, 2.0), (0.15, 5.0), (0.15, 10.0), (0.15, 20.0), (0.3, 20.0))
CHOSEN          = (sizing.SENSE_PSEUDO_RES["w"], sizing.SENSE_PSEUDO_RES["l"])
ACROSS          = 0.2
STEP            = 0.001
FREQUENCY       = 1e6
BRIDGE_C        = 400e-15
AMPLIFIER_C     = 200e-15
NOISE_CORNERS   = ("tt", "ff_hot")
STRETCH_GOHM    = 10.0
AGREEMENT       = 0.10
INDUCED_LIMIT   = 0.10
CHARGE_CORNER   = "tt"
CHARGE_STEP     = 0.01
CHARGE_DELAY    = 20e-9
CHARGE_RISE     = 10e-9
CHARGE_STOP     = 200e-9
CHARGE_TIMESTEP = 0.1e-9
RESISTIVE_LIMIT = 0.01
BOLTZMANN       = 1.380649e-23
MAX_JOBS        = 3

MODEL_FILE  = "sg13g2_moslv_parm.lib"
PMOS_MODEL  = "sg13g2_lv_pmos_psp"
DEVICE      = "@n.xdut.xm1.nsg13_lv_pmos"

# An op that falls back to stepping or to a transient op keeps gmin from B to
# ground, and the default 1 pS is as large as the cell's own conductance with
# B above A at tt. gmin is therefore set far below it and every fallback is
# refused. abstol stays at 1e-15 A because the source current carries about
# 1e-16 A of rounding. With abstol=1e-19 the ops fell back at tt, ss_hot,
# ff_hot and ff_cold, and at ff_hot the transient op ran for over ten minutes.
OP_OPTIONS = "gmin=1e-20 reltol=1e-9 abstol=1e-15"


class StudyError(RuntimeError):
    pass


class Unresolved:
    """A figure the runs could not resolve. It prints as such and takes no arithmetic."""

    def __init__(self, reason):
        self.reason = reason

    def __str__(self):
        return "unresolved"

    def __repr__(self):
        return f"Unresolved({self.reason!r})"


# ------------------------------------------------------------------------------
# Model card
# ------------------------------------------------------------------------------

def statements(text):
    """SPICE statements of a library file, continuation lines joined, comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def model_parameter(path, model, name):
    """Numeric value of one parameter of one .model card in a SPICE library file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise pdk.PdkError(f"cannot read {path}: {error.strerror}") from None

    cards = [statement for statement in statements(text)
             if statement.split()[0].lower() == ".model" and len(statement.split()) > 1
             and statement.split()[1].lower() == model.lower()]
    if len(cards) != 1:
        raise pdk.PdkError(f"{path}: {len(cards)} .model cards named {model}, expected 1")

    pattern = re.compile(rf"(?<!\w){re.escape(name)}\s*=\s*(\S+)", re.IGNORECASE)
    found = pattern.findall(cards[0])
    if len(found) != 1:
        raise pdk.PdkError(f"{path}: {model} sets {name} {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise pdk.PdkError(f"{path}: {name} of {model} is not a number: {found[0]!r}") from None
    return value


def thermal_noise_factor(path=None):
    """FNTO of the kit's lv PMOS card."""
    path = path or pdk.ngspice_models() / MODEL_FILE
    value = model_parameter(path, PMOS_MODEL, "fnto")
    if not math.isfinite(value) or value <= 0:
        raise pdk.PdkError(f"{path}: fnto of {PMOS_MODEL} is {value:g}, expected a positive number")
    return value


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def title(cell, corner, purpose):
    width, length = cell
    return f"pseudo_res {purpose} w {width:g} um l {length:g} um {corner}"


def bias_deck(netlist, cell, corner):
    steps = " ".join(f"{ACROSS + sign * STEP:g} {-ACROSS + sign * STEP:g}" for sign in (-1, 1))
    return f"""{title(cell, corner, "bias")}
{sim.header(corner)}
{netlist}
XDUT a b 0 pseudo_res
VA a 0 {{vdd/2}}
VD b a 0 ac 1

.options {OP_OPTIONS}

.control
set numdgt=12

* incremental resistance
foreach across 0 {ACROSS:g} {-ACROSS:g}
  alter VD dc=$across
  tf i(VD) VD
  let r_ohm = vd#input_impedance
  print r_ohm
end

* current by path around both polarities
foreach across {steps}
  alter VD dc=$across
  op
  let i_total = -i(VD)
  let i_junction = {DEVICE}[ijs] + {DEVICE}[ijd]
  let i_gate = -{DEVICE}[ige]
  let i_drain = {DEVICE}[ids]
  print i_total i_junction i_gate i_drain
end

* capacitance at B
alter VD dc=0
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let c_b = imag(-i(VD)) / (2 * pi * {FREQUENCY:g})
print c_b
.endc

.end
"""


def noise_deck(netlist, cell, corner):
    source = "onoise_n.xloaded.xm1.nsg13_lv_pmos"
    return f"""{title(cell, corner, "noise")}
{sim.header(corner)}
{netlist}
XLOADED a bn 0 pseudo_res
VA a 0 {{vdd/2}}
CBRIDGE bn bridge {BRIDGE_C:g}
VBRIDGE bridge 0 0 ac 1

.control
set numdgt=12
noise v(bn) VBRIDGE lin 1 {FREQUENCY:g} {FREQUENCY:g} 1
let noise_induced = {source}_igig
print inoise_spectrum onoise_spectrum noise_induced
.endc

.end
"""


def charge_deck(netlist, cell, corner):
    low, high = -CHARGE_STEP / 2, CHARGE_STEP / 2
    edge = CHARGE_DELAY + CHARGE_RISE
    return f"""{title(cell, corner, "charge")}
{sim.header(corner)}
{netlist}
XDUT a b 0 pseudo_res
VA a 0 {{vdd/2}}
VD b a pwl(0 {low:g} {CHARGE_DELAY:g} {low:g} {edge:g} {high:g} {CHARGE_STOP:g} {high:g})

.control
set numdgt=12

* charge drawn through VD over the step
tran {CHARGE_TIMESTEP:g} {CHARGE_STOP:g} 0 {CHARGE_TIMESTEP:g}
let charge = integ(-i(VD))
let q_step = charge[length(charge) - 1]
print q_step
.endc

.end
"""


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def slope_resistance(low, high):
    change = high - low
    if change == 0:
        return Unresolved(f"equal currents {low:.6g} A at both ends of the step")
    return 2 * STEP / change


def parse_bias(output, cell, corner):
    label = f"bias {size(cell)} {corner}"
    found = sim.counted(output, {"r_ohm": 3, "i_total": 4, "i_junction": 4, "i_gate": 4, "i_drain": 4,
                                 "c_b": 1}, label)
    zero, forward, reverse = found["r_ohm"]

    # op order: +0.2-d, -0.2-d, +0.2+d, -0.2+d
    paths = {}
    for path in ("total", "junction", "gate"):
        current = found[f"i_{path}"]
        paths[path] = {+1: (current[0], current[2]), -1: (current[1], current[3])}
    paths["channel"] = {sign: tuple(paths["total"][sign][k] - paths["junction"][sign][k] - paths["gate"][sign][k]
                                    for k in range(2))
                        for sign in (+1, -1)}

    # The channel is the remainder, so it must match the model's own drain
    # current in size, or the junction and gate signs are wrong. The source
    # current of an op carries about 1e-15 A of rounding, hence abs_tol.
    for index, sign in enumerate((+1, -1, +1, -1)):
        remainder = paths["channel"][sign][index // 2]
        drain = found["i_drain"][index]
        if not math.isclose(abs(remainder), abs(drain), rel_tol=1e-3, abs_tol=1e-14):
            raise sim.SimulationError(f"{label}: channel {remainder:.4g} A against ids {drain:.4g} A")

    result = {
        "r_zero": zero,
        "r_forward": forward,
        "r_reverse": reverse,
        "r_lower": lowest({+1: forward, -1: reverse})[0],
        "c_b": found["c_b"][0],
        "split": {sign: {path: slope_resistance(*paths[path][sign]) for path in paths} for sign in (+1, -1)},
        "current": {sign: {path: sum(paths[path][sign]) / 2 for path in paths} for sign in (+1, -1)},
    }
    result["f_high_pass"] = 1 / (2 * math.pi * zero * (BRIDGE_C + AMPLIFIER_C + result["c_b"]))
    return result


def parse_noise(output, cell, corner):
    label = f"noise {size(cell)} {corner}"
    found = sim.counted(output, {"inoise_spectrum": 1, "onoise_spectrum": 1, "noise_induced": 1}, label)
    if found["onoise_spectrum"][0] <= 0 or found["inoise_spectrum"][0] <= 0:
        raise sim.SimulationError(f"{label}: noise spectrum is not positive")
    return {
        "noise": math.sqrt(2) * found["inoise_spectrum"][0],
        "induced_share": (found["noise_induced"][0] / found["onoise_spectrum"][0]) ** 2,
    }


def parse_charge(output, cell, corner):
    found = sim.counted(output, {"q_step": 1}, f"charge {size(cell)} {corner}")
    return {"c_charge": found["q_step"][0] / CHARGE_STEP}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def measure_bias(netlist, cell, corner):
    return parse_bias(sim.run(bias_deck(netlist, cell, corner)), cell, corner)


def measure_noise(netlist, cell, corner):
    return parse_noise(sim.run(noise_deck(netlist, cell, corner)), cell, corner)


def measure_charge(netlist, cell, corner):
    return parse_charge(sim.run(charge_deck(netlist, cell, corner)), cell, corner)


def formula_noise(resistance, corner, fnto=1.0):
    """Channel noise of both cells referred to the bridge voltage, V/rtHz."""
    kelvin = sim.CORNERS[corner][2] + 273.15
    current = math.sqrt(fnto * 4 * BOLTZMANN * kelvin / resistance)
    return math.sqrt(2) * current / (2 * math.pi * FREQUENCY * BRIDGE_C)


def cell_area(cell):
    _, drawn = PseudoResistor(*cell).layout()
    return drawn.dbbox().area()


def sweep(jobs):
    if CHOSEN not in SIZES:
        raise StudyError(f"chosen size {size(CHOSEN)} is not in the sweep ({', '.join(map(size, SIZES))})")
    fnto = thermal_noise_factor()

    netlists = {cell: PseudoResistor(*cell).netlist() for cell in SIZES}
    tasks = [(measure_bias, cell, corner) for cell in SIZES for corner in sim.CORNERS]
    tasks += [(measure_noise, cell, corner) for cell in SIZES for corner in NOISE_CORNERS]
    tasks += [(measure_charge, CHOSEN, CHARGE_CORNER)]

    # The loaded cell gets a deck of its own. Its nearly floating node spoils
    # .tf at ss_cold when it shares the bias deck.
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(cell, corner, pool.submit(task, netlists[cell], cell, corner))
                   for task, cell, corner in tasks]
        merged = {}
        for cell, corner, future in futures:
            merged.setdefault((cell, corner), {"cell": cell, "corner": corner}).update(future.result())

    results = list(merged.values())
    for result in results:
        result["fnto"] = fnto
        result["noise_nyquist"] = formula_noise(result["r_zero"], result["corner"])
        result["noise_fnto"] = formula_noise(result["r_zero"], result["corner"], fnto)
    return results


# ------------------------------------------------------------------------------
# Picks and checks
# ------------------------------------------------------------------------------

def lowest(figures):
    """Lowest value of a mapping and every key that reaches it, in the mapping's order."""
    if not figures:
        raise StudyError("no figures to pick from")
    for key, value in figures.items():
        if isinstance(value, Unresolved) or not math.isfinite(value):
            raise StudyError(f"cannot pick from {key}: {value!r}")
    least = min(figures.values())
    return least, [key for key, value in figures.items() if value == least]


def stretch_worst(rows):
    """Lowest resistance over every corner and both polarities, as (R, [(corner, sign)])."""
    figures = {}
    for row in rows:
        figures[(row["corner"], +1)] = row["r_forward"]
        figures[(row["corner"], -1)] = row["r_reverse"]
    return lowest(figures)


def agreement(value, reference, window=AGREEMENT):
    """Ratio of value to reference and whether it lies within the window around 1."""
    for figure in (value, reference):
        if isinstance(figure, Unresolved) or not math.isfinite(figure) or figure <= 0:
            raise StudyError(f"cannot compare {value!r} with {reference!r}")
    ratio = value / reference
    return ratio, abs(ratio - 1) <= window


def noise_check(result):
    """Agreement of .noise with the FNTO formula, or None where induced gate noise is too large."""
    if result["induced_share"] >= INDUCED_LIMIT:
        return None
    return agreement(result["noise"], result["noise_fnto"])


def resistive_share(result):
    """Upper bound of the resistive charge over the step, as a share of the measured charge."""
    if not result["c_charge"] > 0:
        raise StudyError(f"step charge gives C = {result['c_charge']!r}, expected a positive value")
    leakage = CHARGE_STEP / 2 / result["r_zero"] * CHARGE_STOP
    return leakage / (result["c_charge"] * CHARGE_STEP)


def capacitance_check(result):
    share = resistive_share(result)
    if share >= RESISTIVE_LIMIT:
        raise StudyError(f"resistive charge is {share:.2%} of the step charge, over {RESISTIVE_LIMIT:.0%}")
    return agreement(result["c_b"], result["c_charge"])


def failures(results):
    found = []
    for result in results:
        where = f"{size(result['cell'])} {result['corner']}"
        if "noise" in result:
            check = noise_check(result)
            if check is not None and not check[1]:
                found.append(f"{where}: .noise / FNTO formula = {check[0]:.3f}")
        if "c_charge" in result:
            ratio, agrees = capacitance_check(result)
            if not agrees:
                found.append(f"{where}: C_B .ac / charge = {ratio:.3f}")
    return found


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def gohm(value):
    return str(value) if isinstance(value, Unresolved) else f"{value / 1e9:.3g}"


def size(cell):
    width, length = cell
    return f"{width:g} x {length:g}"


def polarity(sign):
    return f"{'+' if sign > 0 else '-'}{ACROSS:g} V"


def verdict(check):
    return "within" if check[1] else "outside"


def tables(results):
    by_cell = {}
    for result in results:
        by_cell.setdefault(result["cell"], []).append(result)

    resistance = {
        "title": f"Incremental resistance in GOhm, high-pass corner with {BRIDGE_C * 1e15:g} fF + "
                 f"{AMPLIFIER_C * 1e15:g} fF + C_B, w x l in um",
        "head": ["w x l", "corner", "R at 0 V", f"R at +{ACROSS:g} V", f"R at -{ACROSS:g} V",
                 "lower", "high-pass Hz"],
        "rows": [[size(r["cell"]), r["corner"], gohm(r["r_zero"]), gohm(r["r_forward"]),
                  gohm(r["r_reverse"]), gohm(r["r_lower"]), f"{r['f_high_pass']:.3g}"] for r in results],
    }

    fnto = results[0]["fnto"]
    noise = {
        "title": f"Noise at {FREQUENCY / 1e6:g} MHz referred to the bridge voltage, two nodes, nV/rtHz, "
                 f"FNTO {fnto:g} from {MODEL_FILE}, compared within {AGREEMENT:.0%} "
                 f"where induced gate noise is under {INDUCED_LIMIT:.0%}",
        "head": ["w x l", "corner", "R at 0 V (GOhm)", ".noise", "Nyquist", "FNTO formula",
                 ".noise / Nyquist", ".noise / FNTO formula", "induced gate share", "check"],
        "rows": [],
    }
    for result in results:
        if "noise" not in result:
            continue
        check = noise_check(result)
        noise["rows"].append([size(result["cell"]), result["corner"], gohm(result["r_zero"]),
                              f"{result['noise'] * 1e9:.2f}", f"{result['noise_nyquist'] * 1e9:.2f}",
                              f"{result['noise_fnto'] * 1e9:.2f}",
                              f"{result['noise'] / result['noise_nyquist']:.2f}",
                              f"{result['noise'] / result['noise_fnto']:.3f}",
                              f"{result['induced_share']:.1%}",
                              "not compared" if check is None else verdict(check)])

    corners = list(sim.CORNERS)
    capacitance = {
        "title": f"Capacitance added at B at 0 V and {FREQUENCY / 1e6:g} MHz in fF, cell area with guard ring",
        "head": ["w x l"] + corners + ["area um2"],
        "rows": [[size(cell)] + [f"{r['c_b'] * 1e15:.2f}" for r in rows] + [f"{cell_area(cell):.1f}"]
                 for cell, rows in by_cell.items()],
    }

    charge = {
        "title": f"C_B from .ac at {FREQUENCY / 1e6:g} MHz against the charge of a {CHARGE_STEP * 1e3:g} mV "
                 f"step across 0 V, fF, compared within {AGREEMENT:.0%}",
        "head": ["w x l", "corner", ".ac", "charge step", ".ac / charge", "resistive share", "check"],
        "rows": [],
    }
    for result in results:
        if "c_charge" not in result:
            continue
        check = capacitance_check(result)
        charge["rows"].append([size(result["cell"]), result["corner"], f"{result['c_b'] * 1e15:.3f}",
                               f"{result['c_charge'] * 1e15:.3f}", f"{check[0]:.4f}",
                               f"{resistive_share(result) * 100:.2g}%", verdict(check)])

    split = {
        "title": f"Incremental resistance by path at ff_hot, GOhm (central difference of {STEP * 1e3:g} mV)",
        "head": ["w x l", "across", "total", "channel", "junction", "gate", "channel pA", "junction pA"],
        "rows": [],
    }
    for result in results:
        if result["corner"] != "ff_hot":
            continue
        for sign in (+1, -1):
            parts = result["split"][sign]
            flows = result["current"][sign]
            split["rows"].append([size(result["cell"]), polarity(sign)]
                                 + [gohm(parts[path]) for path in ("total", "channel", "junction", "gate")]
                                 + [f"{flows[path] * 1e12:.3g}" for path in ("channel", "junction")])

    stretch = {
        "title": f"Stretch row pseudo_resistance, {STRETCH_GOHM:g} GOhm or more at {ACROSS:g} V",
        "head": ["w x l", "worst corner", "polarity", "R (GOhm)", "short by"],
        "rows": [],
    }
    for cell, rows in by_cell.items():
        worst, picks = stretch_worst(rows)
        stretch["rows"].append([size(cell), ", ".join(dict.fromkeys(corner for corner, _ in picks)),
                                ", ".join(dict.fromkeys(polarity(sign) for _, sign in picks)), gohm(worst),
                                f"{STRETCH_GOHM * 1e9 / worst:.0f}x"])

    return [resistance, noise, capacitance, charge, split, stretch]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--markdown", action="store_true")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    parser.add_argument("--stack", action="store_true", help="add the stacks under the input gate current")
    parser.add_argument("--level", type=float, default=pseudo_stack.GATE_LEVEL, help="gate level of the stacks, V")
    args = parser.parse_args()

    try:
        results = sweep(args.jobs)
        found = tables(results)
        if args.stack:
            rows = pseudo_stack.sweep(level=args.level, jobs=min(args.jobs, pseudo_stack.MAX_JOBS))
            found += pseudo_stack.tables(rows)
        render = markdown if args.markdown else plain
        print("\n\n".join(render(table) for table in found))
        failed = failures(results)
    except (StudyError, sim.SimulationError, pdk.PdkError, pseudo_stack.StackError) as error:
        sys.exit(f"study_pseudo_res: {error}")
    if failed:
        sys.exit("study_pseudo_res: cross-check outside its window\n" + "\n".join(failed))


if __name__ == "__main__":
    main()
