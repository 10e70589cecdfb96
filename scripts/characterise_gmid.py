#!/usr/bin/env python3
# ==============================================================================
# characterise_gmid.py    gm/ID and pseudo-resistor tables for design
# ==============================================================================

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kotori_cells import pdk, sim  # noqa: E402
from kotori_cells.blocks.capsense_amp import sizing  # noqa: E402
from kotori_cells.design.gmid import NOISE_CORNERS, PSEUDO_COLUMNS, TABLE_FREQUENCY  # noqa: E402
from kotori_cells.files import write_text  # noqa: E402
from kotori_cells.gmid import COLUMNS, DEVICES, DRAINS, GENERATED, LENGTHS  # noqa: E402
from kotori_cells.primitives import PseudoResistor  # noqa: E402

WIDTH          = 5.0
GATES          = tuple(round(0.10 + 0.02 * step, 2) for step in range(56))
CORNER         = "tt"
FREQUENCY      = TABLE_FREQUENCY
PSEUDO_CORNERS = NOISE_CORNERS
PSEUDO         = sizing.SENSE_PSEUDO_RES
MAX_JOBS       = 3
OUT            = ROOT / "kotori_cells" / "gmid_tables"

# PMOS gate and drain are driven below ground. The drain current then flows
# out of the drain into VD, so i(VD) is positive for the PMOS and negative
# for the NMOS. PSP gives ids positive for both.
POLARITY = {"sg13_lv_nmos": -1, "sg13_lv_pmos": +1}

# Per point, in order of printing
OP_FIGURES    = ("gate_v", "ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vdss", "sid", "sfl", "sense_a")
NOISE_FIGURES = ("onoise_spectrum",)

# i(VD) also carries junction and gate leakage, which reaches about 1 percent
# of ids only at the lowest VGS of the long PMOS.
SENSE_AGREEMENT = 0.02
NOISE_AGREEMENT = 0.10
GATE_TOLERANCE  = 1e-9

# The study's options for the pseudo-resistor. Its conductance at zero bias
# is about 1 pS at tt, as large as the default gmin, so gmin is set far below
# it. An op fallback leaves gmin behind and is refused.
PSEUDO_OPTIONS = "gmin=1e-20 reltol=1e-9 abstol=1e-15"


class CharacteriseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def instance(device):
    return f"@n.x1.n{device}"


def deck(device, length, vds, vgs_values):
    drive = -POLARITY[device]
    gates = " ".join(f"{drive * vgs:g}" for vgs in vgs_values)
    model = instance(device)
    return f"""{device} w {WIDTH:g} um l {length:g} um vds {drive * vds:g} V {CORNER}
{sim.header(CORNER)}
X1 d g 0 0 {device} w={WIDTH:g}u l={length:g}u ng=1 m=1
VG g 0 0 ac 1
VD d 0 {drive * vds:g}
HSENSE sense 0 VD 1

.control
set numdgt=12
foreach vgs {gates}
  alter VG dc=$vgs

  * operating point
  op
  let gate_v = v(g)
  let ids = {model}[ids]
  let gm = {model}[gm]
  let gds = {model}[gds]
  let cgg = {model}[cgg]
  let cgsol = {model}[cgsol]
  let cgdol = {model}[cgdol]
  let vdss = {model}[vdss]
  let sid = {model}[sid]
  let sfl = {model}[sfl]
  let sense_a = v(sense)
  print {" ".join(OP_FIGURES)}

  * drain current noise at 1 ohm
  noise v(sense) VG lin 1 {FREQUENCY:g} {FREQUENCY:g}
  print onoise_spectrum
  destroy all
end
.endc

.end
"""


def pseudo_deck(netlist, corner):
    return f"""pseudo_res w {PSEUDO['w']:g} um l {PSEUDO['l']:g} um {corner}
{sim.header(corner)}
{netlist}
XDUT a b 0 pseudo_res
VA a 0 {{vdd/2}}
VD b a 0 ac 1
HSENSE sense 0 VD 1

.options {PSEUDO_OPTIONS}

.control
set numdgt=12

* resistance at zero bias
tf i(VD) VD
let r0_ohm = vd#input_impedance
print r0_ohm

* capacitance at B
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let c_b = imag(-i(VD)) / (2 * pi * {FREQUENCY:g})
print c_b

* short-circuit current noise into B at 1 ohm
noise v(sense) VD lin 1 {FREQUENCY:g} {FREQUENCY:g}
print onoise_spectrum
.endc

.end
"""


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def curve_name(device, length, vds):
    return f"{device} l {length:g} vds {vds:g}"


def model_noise(sid, sfl):
    """Drain noise at FREQUENCY from the PSP op figures, flicker slope 1."""
    if not sid > 0 or not sfl >= 0:
        raise sim.SimulationError(f"PSP noise figures out of range: sid {sid:.4g}, sfl {sfl:.4g}")
    return sid + sfl / FREQUENCY


def parse(output, device, length, vds, vgs_values):
    """Operating-point figures and drain noise of each VGS, as magnitudes."""
    where = curve_name(device, length, vds)
    found = sim.counted(output, {name: len(vgs_values) for name in OP_FIGURES + NOISE_FIGURES}, where)
    polarity = POLARITY[device]

    points = []
    for index, vgs in enumerate(vgs_values):
        figure = {name: found[name][index] for name in found}
        at = f"{where} vgs {vgs:g}"

        if not math.isclose(figure["gate_v"], -polarity * vgs, abs_tol=GATE_TOLERANCE):
            raise sim.SimulationError(f"{at}: gate printed at {figure['gate_v']:.6g} V")
        if not figure["ids"] > 0 or not polarity * figure["sense_a"] > 0:
            raise sim.SimulationError(f"{at}: drain current of wrong sense, ids {figure['ids']:.4g} A, "
                                      f"i(VD) {figure['sense_a']:.4g} A")
        if not abs(abs(figure["sense_a"]) / figure["ids"] - 1) <= SENSE_AGREEMENT:
            raise sim.SimulationError(f"{at}: i(VD) {figure['sense_a']:.4g} A against ids {figure['ids']:.4g} A")

        expected = model_noise(figure["sid"], figure["sfl"])
        ratio = figure["onoise_spectrum"] ** 2 / expected
        if not abs(ratio - 1) <= NOISE_AGREEMENT:
            raise sim.SimulationError(f"{at}: .noise gives {ratio:.3f} times sid + sfl / f "
                                      f"({expected:.4g} A2/Hz)")

        points.append({
            "vgs": vgs,
            "ids": figure["ids"],
            "gm": abs(figure["gm"]),
            "gds": abs(figure["gds"]),
            # PSP's cgg is the intrinsic part; the overlaps are added so that
            # cgg_w is the whole capacitance that a gate drive sees.
            "cgg": abs(figure["cgg"]) + abs(figure["cgsol"]) + abs(figure["cgdol"]),
            "vdss": abs(figure["vdss"]),
            "sid": figure["sid"],
            "sfl": figure["sfl"],
            "noise": figure["onoise_spectrum"] ** 2,
            "noise_ratio": ratio,
        })
    return points


def parse_pseudo(output, corner):
    found = sim.counted(output, {"r0_ohm": 1, "c_b": 1, "onoise_spectrum": 1}, f"pseudo_res {corner}")
    for name, values in found.items():
        if not values[0] > 0:
            raise sim.SimulationError(f"pseudo_res {corner}: {name} is {values[0]:.4g}, expected a positive value")
    return {
        "corner": corner,
        "w_um": PSEUDO["w"],
        "l_um": PSEUDO["l"],
        "r0_ohm": found["r0_ohm"][0],
        "sin_1m": found["onoise_spectrum"][0] ** 2,
        "c_b_f": found["c_b"][0],
    }


# ------------------------------------------------------------------------------
# Rows and checks
# ------------------------------------------------------------------------------

def rows(points, length, vds):
    table = []
    for point in points:
        current = point["ids"]
        table.append({
            "l_um": length,
            "vds_v": vds,
            "vgs_v": point["vgs"],
            "id_a": current,
            "gm_id": point["gm"] / current,
            "id_w": current / WIDTH,
            "gds_id": point["gds"] / current,
            "cgg_w": point["cgg"] / WIDTH,
            "sid_w": point["noise"] / WIDTH,
            "vdsat_v": point["vdss"],
            "noise_ratio": point["noise_ratio"],
        })
    return table


def largest_noise_difference(tables):
    """Largest |.noise / model - 1| over every row, with the rows that reach it."""
    found = [(abs(row["noise_ratio"] - 1), device, row) for device, table in tables.items() for row in table]
    if not found:
        raise CharacteriseError("no rows to compare")
    for difference, device, row in found:
        if not math.isfinite(difference):
            raise CharacteriseError(f"{device} l {row['l_um']:g} vgs {row['vgs_v']:g}: noise ratio is not finite")
    largest = max(difference for difference, _, _ in found)
    return largest, [(device, row) for difference, device, row in found if difference == largest]


def rising(values, where):
    """Refuse a curve that is not positive and strictly rising."""
    if not values:
        raise CharacteriseError(f"{where}: empty curve")
    if not values[0] > 0:
        raise CharacteriseError(f"{where}: first value {values[0]:.6g} is not positive")
    for index in range(1, len(values)):
        if not values[index] > values[index - 1]:
            raise CharacteriseError(f"{where}: value {index} ({values[index]:.6g}) does not rise "
                                    f"above value {index - 1} ({values[index - 1]:.6g})")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def characterise(device, length, vds, vgs_values=GATES):
    points = parse(sim.run(deck(device, length, vds, vgs_values)), device, length, vds, vgs_values)
    return rows(points, length, vds)


def characterise_pseudo(corner):
    netlist = PseudoResistor(**PSEUDO).netlist()
    return parse_pseudo(sim.run(pseudo_deck(netlist, corner)), corner)


def sweep(jobs):
    curves = [(device, length, vds) for device in DEVICES for length in LENGTHS for vds in DRAINS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        mos = [(curve, pool.submit(characterise, *curve)) for curve in curves]
        pseudo = [pool.submit(characterise_pseudo, corner) for corner in PSEUDO_CORNERS]
        results = {curve: future.result() for curve, future in mos}
        pseudo_rows = [future.result() for future in pseudo]

    tables = {device: [] for device in DEVICES}
    for (device, length, vds), table in results.items():
        rising([row["id_a"] for row in table], f"{curve_name(device, length, vds)} id_a")
        tables[device] += table
    return tables, pseudo_rows


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def number(value):
    if isinstance(value, str):
        return value
    if not math.isfinite(value):
        raise CharacteriseError(f"figure is not finite: {value!r}")
    return f"{value:.6g}"


def csv_text(description, columns, table):
    lines = [GENERATED, f"# {description}", ",".join(columns)]
    lines += [",".join(number(row[column]) for column in columns) for row in table]
    return "\n".join(lines) + "\n"


def mos_description(device):
    text = f"{device}, {CORNER}, {sim.CORNERS[CORNER][2]} C, w {WIDTH:g} um, ng 1, source and bulk at 0 V, " \
           f"noise at {FREQUENCY / 1e6:g} MHz"
    if POLARITY[device] > 0:
        text += ", gate and drain below ground, magnitudes"
    return text


def pseudo_description():
    return f"pseudo_res, w {PSEUDO['w']:g} um, l {PSEUDO['l']:g} um, {' and '.join(PSEUDO_CORNERS)}, " \
           f"A at vdd/2, B held at A, noise and capacitance at {FREQUENCY / 1e6:g} MHz"


def texts(tables, pseudo_rows):
    files = {f"{device}.csv": csv_text(mos_description(device), COLUMNS, table)
             for device, table in tables.items()}
    files["pseudo_res.csv"] = csv_text(pseudo_description(), PSEUDO_COLUMNS, pseudo_rows)
    return files


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    args = parser.parse_args(argv)

    try:
        tables, pseudo_rows = sweep(args.jobs)
        files = texts(tables, pseudo_rows)
        difference, where = largest_noise_difference(tables)
    except (CharacteriseError, sim.SimulationError, pdk.PdkError) as error:
        sys.exit(f"characterise_gmid: {error}")

    for name, text in files.items():
        write_text(text, args.out / name)
        print(f"wrote {args.out / name}")
    points = sum(len(table) for table in tables.values())
    places = ", ".join(f"{device} l {row['l_um']:g} vds {row['vds_v']:g} vgs {row['vgs_v']:g}" for device, row in where)
    print(f".noise against sid + sfl / f over {points} points: largest difference {difference:.2%} ({places})")


if __name__ == "__main__":
    main()
