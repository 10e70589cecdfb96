#!/usr/bin/env python3
# ==============================================================================
# study_stage2.py    whole signal path against its design bench
# ==============================================================================

import argparse
import math
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from kotori_cells import sim  # noqa: E402
from kotori_cells.tables import markdown, plain  # noqa: E402
from kotori_cells.blocks.capsense_amp.stage2 import Path as SignalPath  # noqa: E402
from study_stage1 import StudyError, finite  # noqa: E402

BENCH    = ROOT / "benches" / "stage2" / "path.sp"
INCLUDE  = ".include ../../build/netlists/capsense_path.spice"
PARAMS   = ".param vtune=0"
MAX_JOBS = 3

# rows and budgets
GAIN_ROW_DB      = (37.0, 46.0)
FLAT_DB          = 3.0
STAGE2_AIM_DB    = (23.5, 29.0)
NOISE_ROW_NV     = 40.0
STAGE1_BUDGET_UA = 60.0
STAGE2_BUDGET_UA = 110.0
BIAS_BUDGET_UA   = 35.0
TOTAL_ROW_UA     = 250.0
HEADROOM_MV      = 50.0
SETTLED_MV       = 1.0
SETTLED_NETS     = {"inp": "v_inp", "xdut.a": "v_a", "xdut.a2": "v_a2", "xdut.inr2": "v_inr2", "xdut.s2p": "v_s2p"}
TEMPERATURE_STEP = 5.0

# noise-efficiency factor
BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

STACKED = ("mp_tail2", "mp_in2_p", "mn_sink2_p", "mn_fb_p", "mn_cas2_p", "mp_source2_p", "mp_in2_n", "mn_sink2_n",
           "mn_fb_n", "mn_cas2_n", "mp_source2_n", "mn_cm2_tail", "mn_cm2_sense", "mn_cm2_ref", "mp_cm2_out",
           "mp_rep_tail2", "mp_rep2_p", "mp_servo2_tail", "mp_servo2_in", "mp_servo2_ref", "mn_servo2_o",
           "mn_out_sink", "mp_level2", "mn_level2_top", "mp_ref_k", "mn_ref_top_a", "mn_ref_top_b")
FIGURES = ("idd_ua", "stage1_ua", "stage2_ua", "tail2_ua", "cascode2_ua", "sink2_ua", "feedback_ua",
           "branch_a_ua", "branch_b_ua", "startup_ua", "v_inp", "v_a", "v_s1p", "v_s2p", "v_s2n", "v_inr2",
           "v_vt2", "v_a2", "v_drop2", "v_cs", "v_fp", "v_outp", "v_outn", "v_vcm2", "v_vbn", "gm_in2_us",
           "gds_in2_us", "gm_cas2_us", "gds_cas2_us", "gds_sink2_us", "gds_fb_us", "gds_source2_us", "gm_fb_us",
           "gm_ref_us", "gain_1m_db", "flat_100k_db", "flat_2m_db", "bridge_db", "stage1_db", "coupling_db",
           "stage2_db", "sense_stage1", "sense_out", "noise_1m_nv") + tuple(f"headroom_{part}" for part in STACKED)


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

def bench_parts(netlist, vtune=0.0):
    """Title, circuit and control block of the design bench for `netlist`."""
    lines = BENCH.read_text().splitlines()
    for line, what in ((INCLUDE, "include the path netlist"), (PARAMS, "set its parameters"),
                       (".control", "hold one .control block")):
        if lines.count(line) != 1:
            raise StudyError(f"{BENCH} must {what} exactly once ({line})")
    swap = {INCLUDE: f".include {Path(netlist).resolve()}", PARAMS: f".param vtune={vtune:.6g}"}
    lines = [swap.get(line, line) for line in lines]
    split = lines.index(".control")
    return lines[0], "\n".join(lines[1:split]) + "\n", "\n".join(lines[split:]) + "\n"


def parse_bench(output, corner):
    """Every figure of one run, each printed once, and whether the op fell back from Newton's method."""
    found = sim.counted(output, {name: 1 for name in FIGURES}, corner, fallback_allowed=True)
    run = {name: values[0] for name, values in found.items()}
    run["fallback"] = bool(sim.FALLBACK.search(output))
    return run


def check_settled(run, nodes, corner):
    """The bench's op must reproduce the voltages of the temperature sweep."""
    for net, figure in SETTLED_NETS.items():
        if net not in nodes:
            raise StudyError(f"{corner}: the temperature sweep gave no voltage for {net}")
        finite(run[figure], nodes[net])
        if abs(run[figure] - nodes[net]) * 1e3 > SETTLED_MV:
            raise StudyError(f"{corner}: the op put {net} at {run[figure]:.4f} V, "
                             f"the temperature sweep at {nodes[net]:.4f} V")


def run_corner(netlist, corner):
    title, circuit, control = bench_parts(netlist)
    nodes = sim.settled_nodes(circuit, corner, step=TEMPERATURE_STEP)
    output = sim.run(f"{title}\n{sim.header(corner)}{circuit}{sim.nodeset(nodes)}{control}")
    run = parse_bench(output, corner)
    check_settled(run, nodes, corner)
    return run


def run_corners(corners, jobs=MAX_JOBS):
    with tempfile.TemporaryDirectory(prefix="kotori-path-") as folder:
        netlist = SignalPath().write_netlist(Path(folder) / "capsense_path.spice")
        return dict(zip(corners, sim.each(lambda corner: run_corner(netlist, corner), corners, jobs)))


# ------------------------------------------------------------------------------
# Figures and picks
# ------------------------------------------------------------------------------

def bias_ua(run):
    """VDD current and reference less the two stages."""
    finite(run["idd_ua"], run["stage1_ua"], run["stage2_ua"])
    return run["idd_ua"] - run["stage1_ua"] - run["stage2_ua"]


def least_headroom(run):
    """Smallest headroom of one run in mV and every device that reaches it."""
    values = {part: run[f"headroom_{part}"] for part in STACKED}
    finite(*values.values())
    least = min(values.values())
    return least, [part for part, value in values.items() if value == least]


def branch_ratio(run):
    """Branch current of the K side over the unit side of the reference."""
    finite(run["branch_a_ua"], run["branch_b_ua"])
    if run["branch_a_ua"] <= 0:
        raise StudyError(f"reference unit branch carries {run['branch_a_ua']!r} uA")
    return run["branch_b_ua"] / run["branch_a_ua"]


def noise_efficiency(noise_nv, current_ua, temperature_c):
    """NEF of a spot noise density against the supply current, both referred to the bridge voltage."""
    finite(noise_nv, current_ua, temperature_c)
    if noise_nv <= 0 or current_ua <= 0:
        raise StudyError(f"NEF needs a positive noise and current, got {noise_nv!r} and {current_ua!r}")
    kelvin = temperature_c + 273.15
    thermal = BOLTZMANN * kelvin / CHARGE
    return noise_nv * 1e-9 * math.sqrt(2 * current_ua * 1e-6 / (math.pi * thermal * 4 * BOLTZMANN * kelvin))


def failures(runs):
    """Every row, budget and headroom bound missed, one line each."""
    found = []
    for corner, run in runs.items():
        gain = run["gain_1m_db"]
        if not GAIN_ROW_DB[0] <= gain <= GAIN_ROW_DB[1]:
            found.append(f"{corner}: gain {gain:.2f} dB outside {GAIN_ROW_DB[0]:g} to {GAIN_ROW_DB[1]:g} dB")
        for name in ("flat_100k_db", "flat_2m_db"):
            if abs(run[name]) > FLAT_DB:
                found.append(f"{corner}: {name} = {run[name]:.2f} dB beyond {FLAT_DB:g} dB")
        if run["noise_1m_nv"] > NOISE_ROW_NV:
            found.append(f"{corner}: noise {run['noise_1m_nv']:.2f} nV/rtHz over {NOISE_ROW_NV:g}")
        for name, budget in (("stage1_ua", STAGE1_BUDGET_UA), ("stage2_ua", STAGE2_BUDGET_UA),
                             ("idd_ua", TOTAL_ROW_UA)):
            if run[name] > budget:
                found.append(f"{corner}: {name} = {run[name]:.1f} over {budget:g} uA")
        if bias_ua(run) > BIAS_BUDGET_UA:
            found.append(f"{corner}: bias {bias_ua(run):.1f} uA over {BIAS_BUDGET_UA:g} uA")
        least, parts = least_headroom(run)
        if least < HEADROOM_MV:
            found.append(f"{corner}: headroom {least:.0f} mV at {', '.join(parts)}")
    return found


def aim_misses(runs):
    """Corners where stage 2 from its own input leaves the aim of the gain budget."""
    return [f"{corner}: stage 2 {run['stage2_db']:.2f} dB" for corner, run in runs.items()
            if not STAGE2_AIM_DB[0] <= run["stage2_db"] <= STAGE2_AIM_DB[1]]


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def path_table(runs):
    rows = []
    for corner, run in runs.items():
        least, parts = least_headroom(run)
        rows.append([corner, f"{run['gain_1m_db']:.2f}", f"{run['flat_100k_db']:+.2f}", f"{run['flat_2m_db']:+.2f}",
                     f"{run['bridge_db']:.2f}", f"{run['stage1_db']:.2f}", f"{run['coupling_db']:.2f}",
                     f"{run['stage2_db']:.2f}", f"{run['sense_stage1']:.3g}", f"{run['sense_out']:.3g}",
                     f"{run['noise_1m_nv']:.2f}", f"{run['stage1_ua']:.1f}", f"{run['stage2_ua']:.1f}",
                     f"{bias_ua(run):.1f}", f"{run['idd_ua']:.1f}", f"{least:.0f} ({', '.join(parts)})",
                     "fallback" if run["fallback"] else "Newton"])
    return {"title": "Whole path at each corner and crossing, tuning pair off, feedback gates on VBN",
            "head": ["corner", "gain dB", "100k dB", "2M dB", "bridge dB", "stage 1 dB", "coupling dB",
                     "stage 2 dB", "real S1", "real out", "noise nV/rtHz", "stage 1 uA", "stage 2 uA", "bias uA",
                     "idd uA", "least headroom mV", "op"],
            "rows": rows}


def level_table(runs):
    rows = [[corner, f"{run['v_vt2']:.3f}", f"{run['v_inr2']:.3f}", f"{run['v_s2p']:.3f}", f"{run['v_s2n']:.3f}",
             f"{run['v_a2']:.3f}", f"{run['v_drop2']:.3f}", f"{run['v_cs']:.3f}", f"{run['v_fp']:.3f}",
             f"{run['v_outp']:.3f}", f"{run['v_vcm2']:.3f}", f"{run['tail2_ua']:.1f}", f"{run['cascode2_ua']:.1f}",
             f"{run['branch_a_ua']:.3f}", f"{run['branch_b_ua']:.3f}", f"{branch_ratio(run):.4f}"]
            for corner, run in runs.items()]
    return {"title": "Stage-2 levels in V, the reference's branches and the stage's currents in uA",
            "head": ["corner", "VT2", "INR2", "S2P", "S2N", "A2", "S2P less A2", "CS", "FP", "OUTP", "VCM2",
                     "tail", "cascode", "branch unit", "branch K", "K over unit"],
            "rows": rows}


def headroom_table(runs):
    corners = list(runs)
    rows = []
    for part in STACKED:
        values = [runs[corner][f"headroom_{part}"] for corner in corners]
        rows.append([part] + [f"{value:.0f}" + ("*" if value < HEADROOM_MV else "") for value in values]
                    + [f"{min(values):.0f}"])
    return {"title": f"Headroom |VDS| less VDSAT in mV, {HEADROOM_MV:g} mV or more wanted, * below",
            "head": ["device"] + corners + ["least"], "rows": rows}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--markdown", action="store_true")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    parser.add_argument("--corners", default=",".join(list(sim.CORNERS) + list(sim.CROSSINGS)))
    args = parser.parse_args()
    corners = args.corners.split(",")
    render = markdown if args.markdown else plain
    try:
        runs = run_corners(corners, args.jobs)
        tables = [path_table(runs), level_table(runs), headroom_table(runs)]
        print("\n\n".join(render(table) for table in tables))
        failed = failures(runs)
        missed = aim_misses(runs)
    except (ValueError, RuntimeError) as error:
        sys.exit(f"study_stage2: {error}")
    if missed:
        print("\nstage 2 outside the aim of the gain budget:\n" + "\n".join(missed))
    if failed:
        sys.exit("study_stage2: the path misses a bound\n" + "\n".join(failed))


if __name__ == "__main__":
    main()
