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
from kotori_cells.design import chopped, stage2_loops, stage2_offset  # noqa: E402
from kotori_cells.tables import markdown, plain  # noqa: E402
from kotori_cells.blocks.capsense_amp import stage2  # noqa: E402
from kotori_cells.blocks.capsense_amp.stage2 import Path as SignalPath  # noqa: E402
from study_stage1 import StudyError, finite  # noqa: E402

BENCH    = ROOT / "benches" / "stage2" / "path.sp"
INCLUDE  = ".include ../../build/netlists/capsense_path.spice"
PARAMS   = ".param vtune=0"
JOBS     = 3
MAX_JOBS = 8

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
PATH_AIM_DB      = (40.0, 43.0)
RESISTOR_MOHM    = (10.0, 50.0)
HIGHPASS_HZ      = 20e3
INPUT_LEVEL_MV   = 5.0
SETTLED_MV       = stage2_offset.SETTLED_MV
SETTLED_NETS     = stage2_offset.SETTLED_NETS
TEMPERATURE_STEP = 5.0

# noise-efficiency factor
BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

# second checks at tt: the input resistor against its hand formula, the
# high-pass corner against 1/(2 pi R C) and the stage-2 gain against the
# small-signal model of the folding node
RESISTOR_HAND = 0.35
HIGHPASS_HAND = 0.20
STAGE2_MODEL_DB = 1.0

STACKED = ("mp_tail2", "mp_in2_p", "mn_sink2_p", "mn_fb_p", "mn_cas2_p", "mp_source2_p", "mp_in2_n", "mn_sink2_n",
           "mn_fb_n", "mn_cas2_n", "mp_source2_n", "mn_cm2_tail", "mn_cm2_sense", "mn_cm2_ref", "mp_cm2_out",
           "mp_cm2_rout", "mn_cm2_mout", "mp_rin2_copy", "mp_rin2_return", "mn_rin2_sink", "mn_out_sink",
           "mp_level2_source", "mp_ref_k", "mn_ref_top_a")
FIGURES = ("idd_ua", "stage1_ua", "stage2_ua", "tail2_ua", "replica2_ua", "return2_ua", "cascode2_ua", "sink2_ua",
           "feedback_ua", "branch_a_ua", "branch_b_ua", "startup_ua", "v_inp", "v_a", "v_s1p", "v_s2p", "v_s2n",
           "v_vt2", "v_vgr", "v_cs", "v_fp", "v_outp", "v_outn", "v_vcm2", "v_vbn", "r_in2_mohm", "s2p_vt2_mv",
           "s2n_vt2_mv", "c_couple_ff", "c_gate2_ff", "gm_in2_us", "gds_in2_us", "gm_cas2_us", "gds_cas2_us",
           "gds_sink2_us", "gds_fb_us", "gds_source2_us", "gm_fb_us", "gm_ref_us", "gain_1m_db", "flat_100k_db",
           "flat_2m_db", "bridge_db", "stage1_db", "coupling_db", "stage2_db", "stage2_100k_db", "sense_stage1",
           "sense_out", "gmb_cas2_us", "r_load_kohm", "highpass_hz", "noise_1m_nv")
FIGURES += tuple(f"headroom_{part}" for part in STACKED)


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
    """Every figure of one run, each printed once; an op that fell back from Newton's method is refused."""
    found = sim.counted(output, {name: 1 for name in FIGURES}, corner)
    return {name: values[0] for name, values in found.items()}


def check_settled(run, nodes, corner):
    """Largest distance in mV from an op level to the temperature sweep, and its net; past SETTLED_MV it fails."""
    return stage2_offset.settle_gap(run, nodes, corner)


def run_corner(netlist, corner):
    title, circuit, control = bench_parts(netlist)
    nodes = sim.settled_nodes(circuit, corner, step=TEMPERATURE_STEP)
    output = sim.run(f"{title}\n{sim.header(corner)}{circuit}{sim.nodeset(nodes)}{control}")
    run = parse_bench(output, corner)
    run["gap_net"], run["gap_mv"] = check_settled(run, nodes, corner)
    return run


def run_corners(corners, jobs=JOBS):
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


def input_resistor(run):
    """Input resistor in MOhm and the worse of S2P and S2N from VT2 in mV, signed."""
    finite(run["r_in2_mohm"], run["s2p_vt2_mv"], run["s2n_vt2_mv"])
    level = max((run["s2p_vt2_mv"], run["s2n_vt2_mv"]), key=abs)
    return run["r_in2_mohm"], level


def failures(runs):
    """Every row, budget and headroom bound missed, one line each."""
    found = []
    for corner, run in runs.items():
        resistance, level = input_resistor(run)
        if not RESISTOR_MOHM[0] <= resistance <= RESISTOR_MOHM[1]:
            found.append(f"{corner}: input resistor {resistance:.1f} MOhm outside {RESISTOR_MOHM[0]:g} to "
                         f"{RESISTOR_MOHM[1]:g} MOhm")
        if abs(level) > INPUT_LEVEL_MV:
            found.append(f"{corner}: input {level:+.2f} mV from VT2, beyond {INPUT_LEVEL_MV:g} mV")
        finite(run["highpass_hz"])
        if run["highpass_hz"] > HIGHPASS_HZ:
            found.append(f"{corner}: high-pass corner {run['highpass_hz'] / 1e3:.2f} kHz over "
                         f"{HIGHPASS_HZ / 1e3:g} kHz")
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
    """Corners where stage 2 from its own input or the whole path leaves the aim of the gain budget."""
    found = []
    for corner, run in runs.items():
        if not STAGE2_AIM_DB[0] <= run["stage2_db"] <= STAGE2_AIM_DB[1]:
            found.append(f"{corner}: stage 2 {run['stage2_db']:.2f} dB")
        if not PATH_AIM_DB[0] <= run["gain_1m_db"] <= PATH_AIM_DB[1]:
            found.append(f"{corner}: whole path {run['gain_1m_db']:.2f} dB")
    return found


# ------------------------------------------------------------------------------
# Second checks
# ------------------------------------------------------------------------------

def resistor_ratio(found=None):
    """Replica W/L over the W/L of one input chain, from the drawn cells; both must share their unit."""
    cells = {part.instance: part.primitive for part in (found or stage2.parts())}
    chain, replica = cells["input_resistor2"], cells["resistor_replica2"]
    if (chain.kind, chain.finger, chain.l) != (replica.kind, replica.finger, replica.l):
        raise StudyError("the input resistor and its replica must be drawn from one unit device")
    replica_ratio = replica.finger * replica.unit_fingers * replica.reference_units / replica.l
    chain_ratio = 2 * chain.unit_count * chain.finger / (chain.series * chain.l)
    return replica_ratio / chain_ratio


def resistor_hand_mohm(ratio, current_ua, temperature_c):
    """Vt times the ratio over the replica current: a weak-inversion chain at VDS near zero."""
    finite(ratio, current_ua, temperature_c)
    if ratio <= 0 or current_ua <= 0:
        raise StudyError(f"the hand resistance needs a positive ratio and current, got {ratio!r} and "
                         f"{current_ua!r}")
    thermal = BOLTZMANN * (temperature_c + 273.15) / CHARGE
    return thermal * ratio / (current_ua * 1e-6) / 1e6


def highpass_hand_hz(run):
    """1/(2 pi R C), with C the coupling capacitor and the input device's gate."""
    finite(run["r_in2_mohm"], run["c_couple_ff"], run["c_gate2_ff"])
    resistance = run["r_in2_mohm"] * 1e6
    capacitance = (run["c_couple_ff"] + run["c_gate2_ff"]) * 1e-15
    if resistance <= 0 or capacitance <= 0:
        raise StudyError(f"the hand corner needs a positive R and C, got {resistance!r} and {capacitance!r}")
    return 1 / (2 * math.pi * resistance * capacitance)


def stage2_model_db(run):
    """Stage-2 gain from the op: input gm into the folding node, shared with the cascode, into the load.

    The folding node's own conductance is the sink, the feedback device and
    the input device. Each output sees half the load, the load source and the
    cascode's output conductance, degenerated by the folding node.
    """
    names = ("gm_in2_us", "gds_in2_us", "gm_cas2_us", "gmb_cas2_us", "gds_cas2_us", "gds_sink2_us", "gds_fb_us",
             "gds_source2_us", "r_load_kohm")
    finite(*(run[name] for name in names))
    if run["r_load_kohm"] <= 0 or run["gm_in2_us"] <= 0 or run["gm_cas2_us"] <= 0:
        raise StudyError("the stage-2 model needs a positive load, input gm and cascode gm")
    fold = (run["gds_sink2_us"] + run["gds_fb_us"] + run["gds_in2_us"]) * 1e-6
    cascode = (run["gm_cas2_us"] + run["gmb_cas2_us"] + run["gds_cas2_us"]) * 1e-6
    cascode_out = run["gds_cas2_us"] * 1e-6 * fold / (cascode + fold)
    output = 1 / (1 / (run["r_load_kohm"] * 1e3) + run["gds_source2_us"] * 1e-6 + cascode_out)
    entering = cascode / (1 + run["gds_cas2_us"] * 1e-6 * output)
    gain = run["gm_in2_us"] * 1e-6 * entering / (entering + fold) * output
    return 20 * math.log10(gain)


def second_checks(run, temperature_c, ratio):
    """The three second checks of one run: (name, bench, hand or model, error, bound, met)."""
    hand_r = resistor_hand_mohm(ratio, run["replica2_ua"], temperature_c)
    hand_f = highpass_hand_hz(run)
    model = stage2_model_db(run)
    resistor_error = run["r_in2_mohm"] / hand_r - 1
    highpass_error = run["highpass_hz"] / hand_f - 1
    gain_error = run["stage2_100k_db"] - model
    return [
        ("input resistor (MOhm)", run["r_in2_mohm"], hand_r, resistor_error, RESISTOR_HAND,
         abs(resistor_error) <= RESISTOR_HAND),
        ("high-pass corner (kHz)", run["highpass_hz"] / 1e3, hand_f / 1e3, highpass_error, HIGHPASS_HAND,
         abs(highpass_error) <= HIGHPASS_HAND),
        ("stage-2 gain at 100 kHz (dB)", run["stage2_100k_db"], model, gain_error, STAGE2_MODEL_DB,
         abs(gain_error) <= STAGE2_MODEL_DB),
    ]


def second_check_misses(runs, ratio):
    """Second checks at tt that miss their bound; a study without tt has none to make."""
    if "tt" not in runs:
        return []
    return [f"tt: {name} {bench:.4g} against {hand:.4g}, {error:+.3g} beyond {bound:g}"
            for name, bench, hand, error, bound, met in second_checks(runs["tt"], sim.temperature("tt"), ratio)
            if not met]


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def second_table(runs, ratio):
    rows = []
    for corner, run in runs.items():
        for name, bench, hand, error, bound, met in second_checks(run, sim.temperature(corner), ratio):
            error_text = f"{error:+.2f} dB" if "dB" in name else f"{error * 100:+.1f} %"
            rows.append([corner, name, f"{bench:.4g}", f"{hand:.4g}", error_text,
                         ("met" if met else "missed") if corner == "tt" else ""])
    return {"title": "Second checks, held at tt: input resistor against Vt x ratio / I, high-pass corner against "
                     "1/(2 pi R C), stage-2 gain against the folding-node model",
            "head": ["corner", "figure", "bench", "hand or model", "difference", "at tt"], "rows": rows}


def path_table(runs):
    rows = []
    for corner, run in runs.items():
        least, parts = least_headroom(run)
        rows.append([corner, f"{run['gain_1m_db']:.2f}", f"{run['flat_100k_db']:+.2f}", f"{run['flat_2m_db']:+.2f}",
                     f"{run['bridge_db']:.2f}", f"{run['stage1_db']:.2f}", f"{run['coupling_db']:.2f}",
                     f"{run['stage2_db']:.2f}", f"{run['sense_stage1']:.3g}", f"{run['sense_out']:.3g}",
                     f"{run['noise_1m_nv']:.2f}", f"{run['stage1_ua']:.1f}", f"{run['stage2_ua']:.1f}",
                     f"{bias_ua(run):.1f}", f"{run['idd_ua']:.1f}", f"{least:.0f} ({', '.join(parts)})",
                     f"Newton, {run['gap_mv']:.3f} mV ({run['gap_net']})"])
    return {"title": "Whole path at each corner and crossing, tuning pair off, feedback gates on VBN",
            "head": ["corner", "gain dB", "100k dB", "2M dB", "bridge dB", "stage 1 dB", "coupling dB",
                     "stage 2 dB", "real S1", "real out", "noise nV/rtHz", "stage 1 uA", "stage 2 uA", "bias uA",
                     "idd uA", "least headroom mV", "op, largest gap to the sweep"],
            "rows": rows}


def level_table(runs):
    rows = []
    for corner, run in runs.items():
        resistance, level = input_resistor(run)
        rows.append([corner, f"{run['v_vt2']:.3f}", f"{run['v_vgr']:.3f}", f"{run['s2p_vt2_mv']:+.3f}",
                     f"{run['s2n_vt2_mv']:+.3f}", f"{resistance:.1f}", f"{run['highpass_hz'] / 1e3:.2f}",
                     f"{run['replica2_ua']:.3f}", f"{run['return2_ua']:.3f}", f"{run['v_cs']:.3f}",
                     f"{run['v_fp']:.3f}", f"{run['v_outp']:.3f}", f"{run['v_vcm2']:.3f}", f"{run['tail2_ua']:.1f}",
                     f"{run['cascode2_ua']:.1f}", f"{run['branch_a_ua']:.3f}", f"{run['branch_b_ua']:.3f}",
                     f"{branch_ratio(run):.4f}"])
    return {"title": "Stage-2 levels in V, input bias, the reference's branches and the stage's currents in uA",
            "head": ["corner", "VT2", "VGR", "S2P less VT2 mV", "S2N less VT2 mV", "input resistor MOhm",
                     "high-pass kHz", "replica uA", "return uA", "CS", "FP", "OUTP", "VCM2", "tail", "cascode",
                     "branch unit", "branch K", "K over unit"],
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

def noise_line(runs):
    if "tt" not in runs:
        return ""
    run = runs["tt"]
    factor = noise_efficiency(run["noise_1m_nv"], run["idd_ua"], sim.temperature("tt"))
    return (f"NEF at tt: {factor:.2f} from {run['noise_1m_nv']:.2f} nV/rtHz at 1 MHz and "
            f"{run['idd_ua']:.1f} uA from VDD and the reference")


PARTS = ("path", "loops", "window", "offset", "tran")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--markdown", action="store_true")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, MAX_JOBS + 1))
    parser.add_argument("--corners", default=",".join(list(sim.CORNERS) + list(sim.CROSSINGS)))
    parser.add_argument("--parts", default="path", help=f"comma-separated, of {', '.join(PARTS)}")
    args = parser.parse_args()
    corners = args.corners.split(",")
    parts = args.parts.split(",")
    unknown = sorted(set(parts) - set(PARTS))
    if unknown:
        parser.error(f"unknown parts {', '.join(unknown)}; choose from {', '.join(PARTS)}")
    render = markdown if args.markdown else plain
    tables, failed, missed, lines = [], [], [], []
    try:
        if "path" in parts:
            ratio = resistor_ratio()
            runs = run_corners(corners, args.jobs)
            tables += [path_table(runs), level_table(runs), headroom_table(runs), second_table(runs, ratio)]
            lines.append(noise_line(runs))
            failed += failures(runs) + second_check_misses(runs, ratio)
            missed += aim_misses(runs)
        if "loops" in parts:
            found, misses = stage2_loops.study(corners, min(args.jobs, stage2_loops.MAX_JOBS))
            tables += found
            failed += misses
        if "window" in parts:
            windows = stage2_offset.window_study(stage2_offset.CORNERS, jobs=min(args.jobs, stage2_offset.MAX_JOBS))
            tables += stage2_offset.window_tables(windows)
            failed += stage2_offset.failures(windows=windows)
        if "offset" in parts:
            offset = stage2_offset.offset_study(stage2_offset.SAMPLES,
                                                jobs=min(args.jobs, stage2_offset.MAX_JOBS))
            tables += stage2_offset.offset_tables(offset)
            failed += stage2_offset.failures(offset=offset)
        if "tran" in parts:
            jobs = min(args.jobs, chopped.MAX_JOBS)
            found = chopped.results(corners, jobs=jobs)
            trials = chopped.convergence("tt", jobs=jobs)
            tables += [chopped.table(found), chopped.convergence_table(trials)]
            failed += chopped.failures(found) + chopped.convergence_failures(trials)
        print("\n\n".join(render(table) for table in tables))
        for line in lines:
            print("\n" + line)
    except (ValueError, RuntimeError) as error:
        sys.exit(f"study_stage2: {error}")
    if missed:
        print("\noutside the aim of the gain budget:\n" + "\n".join(missed))
    if failed:
        sys.exit("study_stage2: the path misses a bound\n" + "\n".join(failed))


if __name__ == "__main__":
    main()
