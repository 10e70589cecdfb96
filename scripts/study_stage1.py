#!/usr/bin/env python3
# ==============================================================================
# study_stage1.py    stage-1 estimate against its design bench
# ==============================================================================

import argparse
import math
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kotori_cells import pdk, sim  # noqa: E402
from kotori_cells.tables import markdown, plain  # noqa: E402
from kotori_cells.blocks.capsense_amp import sizing  # noqa: E402
from kotori_cells.blocks.capsense_amp.stage1 import Stage1  # noqa: E402
from kotori_cells.design import gmid  # noqa: E402

BENCH   = ROOT / "benches" / "stage1" / "design.sp"
INCLUDE = ".include ../../build/netlists/capsense_stage1.spice"

GAIN_WINDOW_DB   = 2.0
NOISE_WINDOW     = 0.25
HEADROOM_MV      = 50.0
STAGE_BUDGET_UA  = 60.0
BIAS_BUDGET_UA   = 30.0
HEADROOM_CORNERS = ("ss_cold", "ss_hot", "ff_hot")
MAX_JOBS         = 3

STACKED = ("mn_tail", "mn_in_p", "mn_cas_p", "mp_source_p", "mn_cm_tail", "mn_cm_p", "mn_cm_ref",
           "mp_cm_out", "mn_pref", "mn_pref_cas", "mn_rep", "mn_rep_cas")
FIGURES = ("idd_ua", "i_input_ua", "i_diode_ua", "i_source_ua", "i_tail_ua", "i_replica_ua", "i_stage_ua",
           "v_inp", "v_drop", "v_s1p", "v_tail", "gm_input_us", "gm_diode_us", "gds_source_us",
           "stage1_gain_db", "stage1_gain_real", "noise_1m_nv") + tuple(f"headroom_{part}" for part in STACKED)


class StudyError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

def bench_deck(netlist, corner):
    """The design bench at one corner, reading the stage from `netlist`."""
    text = BENCH.read_text()
    if text.splitlines().count(INCLUDE) != 1:
        raise StudyError(f"{BENCH} must include the stage netlist exactly once ({INCLUDE})")
    title, rest = text.replace(INCLUDE, f".include {Path(netlist).resolve()}").split("\n", 1)
    return f"{title}\n{sim.header(corner)}{rest}"


def parse_bench(output, corner):
    """Every figure of one bench run, each printed exactly once."""
    # The stage's op needs dynamic gmin stepping at most corners. It ends at
    # the bench's gmin of 1e-15 S, and at tt, ss_cold and ff_hot the figures
    # matched a run at the default 1e-12 S to four digits, so it is accepted.
    found = sim.counted(output, {name: 1 for name in FIGURES}, corner, fallback_allowed=True)
    return {name: values[0] for name, values in found.items()}


def run_corner(netlist, corner):
    return parse_bench(sim.run(bench_deck(netlist, corner)), corner)


def run_corners(corners, jobs=MAX_JOBS, stage=None):
    with tempfile.TemporaryDirectory(prefix="kotori-stage1-") as folder:
        netlist = (stage or Stage1()).write_netlist(Path(folder) / "capsense_stage1.spice")
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {corner: pool.submit(run_corner, netlist, corner) for corner in corners}
            return {corner: future.result() for corner, future in futures.items()}


# ------------------------------------------------------------------------------
# Comparisons and picks
# ------------------------------------------------------------------------------

def finite(*values):
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"cannot compare {value!r}")


def gain_agreement(simulated_db, estimated_db, window=GAIN_WINDOW_DB):
    """Simulated less estimated gain in dB and whether it lies within the window."""
    finite(simulated_db, estimated_db)
    difference = simulated_db - estimated_db
    return difference, abs(difference) <= window


def noise_agreement(simulated, estimated, window=NOISE_WINDOW):
    """Ratio of simulated to estimated noise and whether it lies within the window around 1."""
    finite(simulated, estimated)
    if simulated <= 0 or estimated <= 0:
        raise StudyError(f"noise must be positive, got {simulated!r} and {estimated!r}")
    ratio = simulated / estimated
    return ratio, abs(ratio - 1) <= window


def least_headroom(run):
    """Smallest headroom of one run in mV and every device that reaches it."""
    values = {part: run[f"headroom_{part}"] for part in STACKED}
    finite(*values.values())
    least = min(values.values())
    return least, [part for part, value in values.items() if value == least]


def failures(estimate, runs):
    found = []
    tt = runs["tt"]
    difference, agrees = gain_agreement(tt["stage1_gain_db"], estimate.gain_db)
    if not agrees:
        found.append(f"tt: gain {tt['stage1_gain_db']:.2f} dB against the estimate {estimate.gain_db:.2f} dB")
    ratio, agrees = noise_agreement(tt["noise_1m_nv"], estimate.total("tt") * 1e9)
    if not agrees:
        found.append(f"tt: noise {tt['noise_1m_nv']:.2f} nV/rtHz is {ratio:.2f} times the estimate")
    for corner, run in runs.items():
        if not run["stage1_gain_real"] > 0:
            found.append(f"{corner}: real part of the gain is {run['stage1_gain_real']:.3g}, S1P must rise with INP")
    return found


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def ratio_row(figure, estimated, simulated, digits):
    return [figure, f"{estimated:.{digits}f}", f"{simulated:.{digits}f}", f"{simulated / estimated:.3f}"]


def estimate_tables(estimate, tt):
    first, _, diode, _ = estimate.sizes.devices
    simulated_g_out = tt["gm_input_us"] / 10 ** (tt["stage1_gain_db"] / 20)
    gain_check = gain_agreement(tt["stage1_gain_db"], estimate.gain_db)
    noise_check = noise_agreement(tt["noise_1m_nv"], estimate.total("tt") * 1e9)
    side = {
        "title": f"Estimate beside the design bench at tt (gain within {GAIN_WINDOW_DB:g} dB, "
                 f"noise within {NOISE_WINDOW:.0%})",
        "head": ["figure", "estimate", "bench", "bench against estimate"],
        "rows": [
            ratio_row("input gm (uS)", estimate.gm1 * 1e6, tt["gm_input_us"], 1),
            ratio_row("diode gm (uS)", diode.point.gm_id * diode.current * 1e6, tt["gm_diode_us"], 1),
            ratio_row("output conductance (uS)", estimate.g_out * 1e6, simulated_g_out, 1),
            ratio_row("branch current (uA)", first.current * 1e6, tt["i_input_ua"], 2),
            ratio_row("diode current (uA)", diode.current * 1e6, tt["i_diode_ua"], 2),
            ["gain at 1 MHz (dB)", f"{estimate.gain_db:.2f}", f"{tt['stage1_gain_db']:.2f}",
             f"{gain_check[0]:+.2f} dB, {'within' if gain_check[1] else 'outside'}"],
            ["noise at 1 MHz (nV/rtHz)", f"{estimate.total('tt') * 1e9:.2f}", f"{tt['noise_1m_nv']:.2f}",
             f"{noise_check[0]:.3f}, {'within' if noise_check[1] else 'outside'}"],
        ],
    }
    parts = {
        "title": "Estimated noise at 1 MHz referred to the open-circuit bridge voltage, nV/rtHz",
        "head": ["source", "nV/rtHz", "share of the tt power"],
        "rows": [[name, f"{value * 1e9:.3f}",
                  "" if name == "pseudo_ff_hot" else f"{(value / estimate.total('tt')) ** 2:.1%}"]
                 for name, value in estimate.contributions.items()]
                + [[f"total {corner}", f"{estimate.total(corner) * 1e9:.2f}", ""] for corner in gmid.NOISE_CORNERS],
    }
    return [side, parts]


def corner_tables(runs):
    corners = {
        "title": "Design bench at each corner, tuning pair off",
        "head": ["corner", "gain dB", "real part", "noise nV/rtHz", "diode uA", "branch uA", "INP V",
                 "A less INP V", "S1P V", "stage uA", "bias uA", "idd uA"],
        "rows": [[corner, f"{run['stage1_gain_db']:.2f}", f"{run['stage1_gain_real']:.2f}",
                  f"{run['noise_1m_nv']:.2f}", f"{run['i_diode_ua']:.2f}", f"{run['i_input_ua']:.2f}",
                  f"{run['v_inp']:.3f}", f"{run['v_drop']:.3f}", f"{run['v_s1p']:.3f}",
                  f"{run['i_stage_ua']:.1f}", f"{run['idd_ua'] - run['i_stage_ua']:.1f}", f"{run['idd_ua']:.1f}"]
                 for corner, run in runs.items()],
    }
    shown = [corner for corner in HEADROOM_CORNERS if corner in runs]
    headroom = {
        "title": f"Headroom |VDS| less VDSAT in mV, {HEADROOM_MV:g} mV or more wanted, * below",
        "head": ["device"] + shown,
        "rows": [[part] + [f"{runs[corner][f'headroom_{part}']:.0f}"
                           + ("*" if runs[corner][f"headroom_{part}"] < HEADROOM_MV else "") for corner in shown]
                 for part in STACKED],
    }
    least = [least_headroom(runs[corner]) for corner in shown]
    headroom["rows"].append(["least"] + [f"{value:.0f} ({', '.join(parts)})" for value, parts in least])
    return [corners, headroom]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--markdown", action="store_true")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    args = parser.parse_args()

    try:
        estimate = gmid.estimate_stage1(sizing.stage1_sizes(), gmid.PseudoNoise.load())
        runs = run_corners(list(sim.CORNERS), args.jobs)
        render = markdown if args.markdown else plain
        print("\n".join(gmid.report(estimate)))
        print()
        found = estimate_tables(estimate, runs["tt"]) + corner_tables(runs)
        print("\n\n".join(render(table) for table in found))
        failed = failures(estimate, runs)
    except (StudyError, sim.SimulationError, pdk.PdkError, ValueError) as error:
        sys.exit(f"study_stage1: {error}")
    if failed:
        sys.exit("study_stage1: the stage misses its estimate or its sense\n" + "\n".join(failed))


if __name__ == "__main__":
    main()
