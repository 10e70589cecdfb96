#!/usr/bin/env python3
# ==============================================================================
# study_stage1.py    stage-1 estimate against its design bench
# ==============================================================================

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kotori_cells import sim  # noqa: E402
from kotori_cells.tables import markdown, plain  # noqa: E402
from kotori_cells.blocks.capsense_amp import sizing  # noqa: E402
from kotori_cells.blocks.capsense_amp.stage1 import Stage1  # noqa: E402
from kotori_cells.design import gmid  # noqa: E402

BENCH   = ROOT / "benches" / "stage1" / "design.sp"
INCLUDE = ".include ../../build/netlists/capsense_stage1.spice"
PARAMS  = ".param vtune=0 w_input=1.84u l_input=0.5u m_input=20"

GAIN_WINDOW_DB   = 2.0
NOISE_WINDOW     = 0.25
HEADROOM_MV      = 50.0
STAGE_BUDGET_UA  = 60.0
BIAS_BUDGET_UA   = 30.0
GAIN_ROW_DB      = (16.0, 24.0)
HEADROOM_CORNERS = ("ss_cold", "ss_hot", "ff_hot")
SETTLED_NETS     = ("inp", "xdut.inr", "xdut.a", "xdut.vbp", "xdut.vbn")
SETTLED_MV       = 1.0
MAX_JOBS         = 3

# Calibration drive and sensor offset of the testbench conditions: CALP and
# CALN each swing 50 mV in antiphase, and a 1 fF arm imbalance gives 5 mV of
# open-circuit bridge voltage. The largest trim cancels it when the gain from
# CALP less CALN is 5 mV / 100 mV of the gain from the bridge voltage.
CAL_DRIVE_V     = 0.1
SENSOR_OFFSET_V = 0.005
TUNE_RATIO      = SENSOR_OFFSET_V / CAL_DRIVE_V
TUNE_RANGE_V    = (0.0, 0.7)
TUNE_STEPS      = 9

CORE     = ("mn_tail", "mn_in_p", "mn_cas_p", "mp_source_p")
TUNING   = ("mn_tune_tail", "mn_tune_p")
BIASING  = ("mn_cm_tail", "mn_cm_p", "mn_cm_ref", "mp_cm_out", "mn_ref", "mn_ref_in", "mn_ref_follow",
            "mn_pref", "mn_pref_cas", "mn_rep", "mn_rep_cas", "mn_tgt_sink", "mn_vcn_sink", "mp_tgt", "mp_vcn",
            "mn_servo_tail", "mn_servo_p", "mn_servo_n", "mp_servo_o")
STACKED  = CORE + TUNING + BIASING
FIGURES = ("idd_ua", "i_input_ua", "i_diode_ua", "i_source_ua", "i_tail_ua", "i_tune_ua", "i_replica_ua",
           "i_stage_ua", "i_gate_pa", "v_inp", "v_inn", "v_inr", "v_vtgt", "v_a", "v_drop", "v_s1p", "v_vref",
           "v_tail", "v_x1n", "v_vcn", "v_vbp", "v_vbn", "gm_input_us", "gm_diode_us", "gds_source_us",
           "stage1_gain_db", "stage1_gain_real", "bridge_gain", "cal_gain", "cal_gain_real",
           "noise_1m_nv") + tuple(f"headroom_{part}" for part in STACKED)

# noise groups by instance name, the rest is the bias and its loops
NOISE_GROUPS = (("input pair", ("mn_in_",)), ("load", ("mp_diode_", "mp_source_")),
                ("cascodes", ("mn_cas_",)), ("sensing-node cells", ("pr_p", "pr_n")),
                ("tuning pair", ("mn_tune_p", "mn_tune_n", "mn_tune_tail")))
BIAS_GROUP = "bias and loops"
NOISE_PART = re.compile(r"^\s*onoise_n\.xdut\.x([a-z0-9_]+?)(?:\.x[a-z0-9_]+)?\.nsg13_lv_[np]mos\s*=\s*(\S+)\s*$")


class StudyError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

def bench_parts(netlist, vtune=0.0, input_size=None):
    """Title, circuit and control block of the design bench for `netlist`."""
    text = BENCH.read_text()
    lines = text.splitlines()
    if lines.count(INCLUDE) != 1:
        raise StudyError(f"{BENCH} must include the stage netlist exactly once ({INCLUDE})")
    if lines.count(PARAMS) != 1:
        raise StudyError(f"{BENCH} must set its parameters exactly once ({PARAMS})")
    if lines.count(".control") != 1:
        raise StudyError(f"{BENCH} must hold exactly one .control block")
    finger, l, count = input_size or input_device()
    params = f".param vtune={vtune:.6g} w_input={finger:g}u l_input={l:g}u m_input={count}"
    lines = [{INCLUDE: f".include {Path(netlist).resolve()}", PARAMS: params}.get(line, line) for line in lines]
    split = lines.index(".control")
    return lines[0], "\n".join(lines[1:split]) + "\n", "\n".join(lines[split:]) + "\n"


def input_device():
    part = sizing.stage1_sizes().input
    return part.finger, part.l, part.fingers


def bench_deck(netlist, corner, vtune=0.0, nodes=None):
    """The design bench at one corner, started from `nodes` when given."""
    title, circuit, control = bench_parts(netlist, vtune)
    start = sim.nodeset(nodes) if nodes else ""
    return f"{title}\n{sim.header(corner)}{circuit}{start}{control}"


def parse_noise(output):
    """Noise power at the output of each instance of the stage, V^2/Hz."""
    lines = output.splitlines()
    if lines.count("NOISE_PARTS_BEGIN") != 1 or lines.count("NOISE_PARTS_END") != 1:
        raise StudyError("the bench printed no noise contributions")
    block = lines[lines.index("NOISE_PARTS_BEGIN") + 1:lines.index("NOISE_PARTS_END")]
    parts = {}
    for line in block:
        match = NOISE_PART.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise StudyError(f"unparsed noise line {line.strip()!r}") from None
            if not math.isfinite(value) or value < 0:
                raise StudyError(f"noise line is not a density: {line.strip()!r}")
            parts[match.group(1)] = parts.get(match.group(1), 0.0) + value ** 2
    if not parts:
        raise StudyError("the bench printed no noise contributions")
    return parts


def noise_groups(parts):
    """Output noise power of each group of instances, the bias taking the rest."""
    groups = {name: 0.0 for name, _ in NOISE_GROUPS}
    groups[BIAS_GROUP] = 0.0
    for instance, power in parts.items():
        name = next((group for group, prefixes in NOISE_GROUPS if instance.startswith(prefixes)), BIAS_GROUP)
        groups[name] += power
    return groups


def parse_bench(output, corner):
    """Every figure of one bench run, each printed exactly once."""
    # The op starts from the temperature sweep's voltages and mostly converges
    # at once; where it still steps gmin, check_settled holds it to the sweep.
    found = sim.counted(output, {name: 1 for name in FIGURES}, corner, fallback_allowed=True)
    return {name: values[0] for name, values in found.items()}


def check_settled(run, nodes, corner):
    """The bench's op must reproduce the voltages that the temperature sweep settled on."""
    printed = {"inp": "v_inp", "xdut.inr": "v_inr", "xdut.a": "v_a", "xdut.vbp": "v_vbp", "xdut.vbn": "v_vbn"}
    for net in SETTLED_NETS:
        if net not in nodes:
            raise StudyError(f"{corner}: the temperature sweep gave no voltage for {net}")
        if abs(run[printed[net]] - nodes[net]) * 1e3 > SETTLED_MV:
            raise StudyError(f"{corner}: the op put {net} at {run[printed[net]]:.4f} V, "
                             f"the temperature sweep at {nodes[net]:.4f} V")


def run_corner(netlist, corner, vtune=0.0):
    _, circuit, _ = bench_parts(netlist, vtune)
    nodes = sim.settled_nodes(circuit, corner)
    output = sim.run(bench_deck(netlist, corner, vtune, nodes))
    run = parse_bench(output, corner)
    check_settled(run, nodes, corner)
    run["noise_parts"] = noise_groups(parse_noise(output))
    run["vtune"] = vtune
    return run


def tune_search(netlist, corner, steps=TUNE_STEPS, low=TUNE_RANGE_V[0], high=TUNE_RANGE_V[1]):
    """The run at the VTUNE whose calibration gain cancels the sensor offset, by bisection.

    The search steps start from the voltages settled with the tuning pair off
    and read only the two gains. The run at the chosen VTUNE is settled and
    checked in full.
    """
    _, circuit, _ = bench_parts(netlist, 0.0)
    nodes = sim.settled_nodes(circuit, corner)

    def error(vtune):
        return tune_error(parse_bench(sim.run(bench_deck(netlist, corner, vtune, nodes)), corner))

    if error(high) < 0:
        raise StudyError(f"{corner}: VTUNE = {high} V gives too little calibration gain")
    for _ in range(steps):
        middle = (low + high) / 2
        if error(middle) < 0:
            low = middle
        else:
            high = middle
    return run_corner(netlist, corner, high)


def tune_error(run):
    """Calibration gain over bridge gain, less the ratio that cancels the sensor offset."""
    finite(run["cal_gain"], run["bridge_gain"])
    if run["bridge_gain"] <= 0:
        raise StudyError(f"bridge gain is {run['bridge_gain']!r}")
    return run["cal_gain"] / run["bridge_gain"] - TUNE_RATIO


def run_corners(corners, jobs=MAX_JOBS, stage=None, tuned=False):
    with tempfile.TemporaryDirectory(prefix="kotori-stage1-") as folder:
        netlist = (stage or Stage1()).write_netlist(Path(folder) / "capsense_stage1.spice")
        task = tune_search if tuned else run_corner
        return dict(zip(corners, sim.each(lambda corner: task(netlist, corner), corners, jobs)))


def gate_current_tran(stage=None, corner="tt", capacitance=100e-12, window=1e-2):
    """Gate current of one input device from the slope of its gate on a capacitor, in pA.

    The device sits at the terminal voltages that the design bench gives it,
    its gate left on `capacitance` from the bench's gate voltage. The op's
    figure i_gate_pa is the current that holds the gate there, so the two
    agree when the gate moves little over the window. The capacitor is 100 pF
    because the device's own gate capacitance adds to it. At tt the slope on
    1 pF read 0.55 of the op current and on 10 pF 0.94.
    The slope is taken over the second half of the window, away from the
    first steps after uic.
    """
    run = run_corners([corner], jobs=1, stage=stage)[corner]
    finger, l, count = input_device()
    deck = (f"* gate current of one input device from a transient\n{sim.header(corner)}"
            f"XIG d g s 0 sg13_lv_nmos w={finger:g}u l={l:g}u ng=1 m={count}\n"
            f"VD d 0 {run['v_x1n']:.9g}\nVS s 0 {run['v_tail']:.9g}\n"
            f"CG g 0 {capacitance:g}\n.ic v(g)={run['v_inp']:.9g}\n"
            ".options abstol=1e-16 reltol=1e-6 chgtol=1e-20\n"
            f".control\nset num_threads=1\ntran {window / 100:g} {window:g} 0 {window / 100:g} uic\n"
            "let half = floor(length(time) / 2)\n"
            "let slope = (v(g)[length(v(g)) - 1] - v(g)[half]) / (time[length(time) - 1] - time[half])\n"
            f"let i_tran_pa = -slope * {capacitance:g} * 1e12\n"
            "let moved_mv = abs(v(g)[length(v(g)) - 1] - v(g)[0]) * 1e3\n"
            "print i_tran_pa moved_mv\n.endc\n.end\n")
    found = sim.counted(sim.run(deck), {"i_tran_pa": 1, "moved_mv": 1}, f"{corner} gate transient")
    return run["i_gate_pa"], found["i_tran_pa"][0], found["moved_mv"][0]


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


def judged(run):
    """Devices whose headroom counts: the tuning pair only when it carries current."""
    return STACKED if run.get("vtune", 0.0) > 0 else CORE + BIASING


def least_headroom(run):
    """Smallest headroom of one run in mV and every device that reaches it."""
    values = {part: run[f"headroom_{part}"] for part in judged(run)}
    finite(*values.values())
    least = min(values.values())
    return least, [part for part, value in values.items() if value == least]


def input_window(run):
    """Range of the input common-mode level in V over which the tail and the input devices keep their headroom."""
    finite(run["v_inp"], run["headroom_mn_tail"], run["headroom_mn_in_p"])
    low = run["v_inp"] - (run["headroom_mn_tail"] - HEADROOM_MV) / 1e3
    high = run["v_inp"] + (run["headroom_mn_in_p"] - HEADROOM_MV) / 1e3
    return low, high


def failures(estimate, runs, tuned=None):
    found = []
    tt = runs["tt"]
    difference, agrees = gain_agreement(tt["stage1_gain_db"], estimate.gain_db)
    if not agrees:
        found.append(f"tt: gain {tt['stage1_gain_db']:.2f} dB against the estimate {estimate.gain_db:.2f} dB")
    ratio, agrees = noise_agreement(tt["noise_1m_nv"], estimate.total("tt") * 1e9)
    if not agrees:
        found.append(f"tt: noise {tt['noise_1m_nv']:.2f} nV/rtHz is {ratio:.2f} times the estimate")
    for label, group in (("", runs), ("tuning on, ", tuned or {})):
        for corner, run in group.items():
            if not run["stage1_gain_real"] > 0:
                found.append(f"{label}{corner}: real part of the gain is {run['stage1_gain_real']:.3g}, "
                             "S1P must rise with INP")
            if not GAIN_ROW_DB[0] <= run["stage1_gain_db"] <= GAIN_ROW_DB[1]:
                found.append(f"{label}{corner}: gain {run['stage1_gain_db']:.2f} dB outside "
                             f"{GAIN_ROW_DB[0]:g} to {GAIN_ROW_DB[1]:g} dB")
            if "headroom_mn_tail" in run:
                least, parts = least_headroom(run)
                if least < HEADROOM_MV:
                    found.append(f"{label}{corner}: headroom {least:.0f} mV at {', '.join(parts)}")
            if "i_stage_ua" in run and run["i_stage_ua"] > STAGE_BUDGET_UA:
                found.append(f"{label}{corner}: stage current {run['i_stage_ua']:.1f} uA over {STAGE_BUDGET_UA:g} uA")
            if "idd_ua" in run and run["idd_ua"] - run["i_stage_ua"] > BIAS_BUDGET_UA:
                found.append(f"{label}{corner}: bias current {run['idd_ua'] - run['i_stage_ua']:.1f} uA "
                             f"over {BIAS_BUDGET_UA:g} uA")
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


def sensing_table(runs):
    return {
        "title": "Sensing nodes with the gate current flowing, tuning pair off",
        "head": ["corner", "INP V", "VTGT V", "INP less VTGT mV", "window V", "A V", "A less INP V",
                 "gate current pA", "INR V"],
        "rows": [[corner, f"{run['v_inp']:.3f}", f"{run['v_vtgt']:.3f}", f"{(run['v_inp'] - run['v_vtgt']) * 1e3:+.0f}",
                  "{:.3f} to {:.3f}".format(*input_window(run)), f"{run['v_a']:.3f}", f"{run['v_drop']:.3f}",
                  f"{run['i_gate_pa']:.2f}", f"{run['v_inr']:.3f}"] for corner, run in runs.items()],
    }


def stage_table(runs, title):
    return {
        "title": title,
        "head": ["corner", "VTUNE V", "gain dB", "real part", "noise nV/rtHz", "diode uA", "branch uA", "tail uA",
                 "tuning uA", "S1P V", "VCN V", "stage uA", "bias uA", "idd uA", "least headroom mV"],
        "rows": [[corner, f"{run['vtune']:.3f}", f"{run['stage1_gain_db']:.2f}", f"{run['stage1_gain_real']:.2f}",
                  f"{run['noise_1m_nv']:.2f}", f"{run['i_diode_ua']:.2f}", f"{run['i_input_ua']:.2f}",
                  f"{run['i_tail_ua']:.1f}", f"{run['i_tune_ua']:.2f}", f"{run['v_s1p']:.3f}", f"{run['v_vcn']:.3f}",
                  f"{run['i_stage_ua']:.1f}", f"{run['idd_ua'] - run['i_stage_ua']:.1f}", f"{run['idd_ua']:.1f}",
                  "{:.0f} ({})".format(*(lambda least: (least[0], ", ".join(least[1])))(least_headroom(run)))]
                 for corner, run in runs.items()],
    }


def headroom_table(runs, tuned):
    shown = [corner for corner in HEADROOM_CORNERS if corner in runs]
    rows = []
    for part in STACKED:
        row = [part]
        for corner in shown:
            for group in (runs, tuned):
                if corner not in group or part not in judged(group[corner]):
                    row.append("")
                    continue
                value = group[corner][f"headroom_{part}"]
                row.append(f"{value:.0f}" + ("*" if value < HEADROOM_MV else ""))
        every = [group[corner][f"headroom_{part}"] for group in (runs, tuned) for corner in group
                 if part in judged(group[corner])]
        row.append(f"{min(every):.0f}" if every else "")
        rows.append(row)
    head = ["device"] + [f"{corner}{suffix}" for corner in shown for suffix in ("", " on")] + ["least, every run"]
    return {"title": f"Headroom |VDS| less VDSAT in mV with the tuning pair off and on, {HEADROOM_MV:g} mV or more "
                     "wanted, * below", "head": head, "rows": rows}


# ------------------------------------------------------------------------------
# Extracted layout
# ------------------------------------------------------------------------------

EXTRACTED = ROOT / "build" / "signoff" / "capsense_amp" / "netlists" / "capsense_amp.spice"


def extracted_run(netlist, corner, matched):
    """Settled op of the extracted amplifier at one corner, with the headroom of every stacked finger."""
    import bench_capsense
    from kotori_cells.design import headroom

    with tempfile.TemporaryDirectory(prefix="kotori-extracted-") as folder:
        output, figures, _, worst_mv = bench_capsense.settled_run(
            "op", sim.header(corner), netlist, folder, corner, extra=headroom.control_lines(matched))
    return {"figures": figures, "headroom": headroom.least(output, matched), "settle_mv": worst_mv}


def extracted_runs(netlist, corners, jobs):
    from kotori_cells.blocks.capsense_amp import stage1
    from kotori_cells.design import headroom

    devices = headroom.extracted_devices(headroom.netlist_text(netlist))
    matched = headroom.match(devices, headroom.roles(stage1.parts(), STACKED))
    results = sim.each(lambda corner: extracted_run(netlist, corner, matched), corners, jobs)
    return dict(zip(corners, results))


def extracted_table(runs, schematic=None):
    """Headroom of the extracted stage beside the schematic's, least over the judged corners."""
    corners = list(runs)
    rows = []
    for part in STACKED:
        if part in TUNING:
            continue
        row = [part]
        for corner in corners:
            value = runs[corner]["headroom"][part]
            row.append(f"{value:.0f}" + ("*" if value < HEADROOM_MV else ""))
        if schematic is not None:
            row += [f"{schematic[corner][f'headroom_{part}']:.0f}" for corner in corners]
        rows.append(row)
    head = ["device"] + [f"{corner} extracted" for corner in corners]
    if schematic is not None:
        head += [f"{corner} schematic" for corner in corners]
    return {"title": f"Headroom |VDS| less VDSAT in mV of the extracted stage, tuning pair off, "
                     f"{HEADROOM_MV:g} mV or more wanted, * below", "head": head, "rows": rows}


def extracted_levels_table(runs):
    names = ("idd_ua", "stage1_ua", "bias_ua", "stage1_offset_mv", "sense_cm_v", "sense_cm_error_mv",
             "sense_drop_mv")
    rows = [[corner] + [f"{run['figures'][name]:.4g}" for name in names] + [f"{run['settle_mv']:.3f}"]
            for corner, run in runs.items()]
    return {"title": "Operating point of the extracted stage", "head": ["corner", *names, "settle miss (mV)"],
            "rows": rows}


def bench_runs(netlist, corners, jobs):
    """The sign-off op and ac benches on the extracted netlist at corners or crossings that sign-off does not run."""
    import bench_capsense

    def one(corner):
        with tempfile.TemporaryDirectory(prefix="kotori-bench-") as folder:
            header = Path(folder) / "header.spice"
            header.write_text(f"* {corner}\n{sim.header(corner)}")
            found = {}
            for bench in ("op", "ac"):
                text = bench_capsense.run_bench(bench, header, netlist, Path(folder) / bench)
                for line in text.splitlines():
                    match = sim.FIGURE.match(line)
                    if match:
                        found[match.group(1)] = float(match.group(2))
            return found

    return dict(zip(corners, sim.each(one, corners, jobs)))


def bench_table(runs):
    names = ("idd_ua", "stage1_ua", "bias_ua", "stage1_offset_mv", "sense_cm_v", "sense_cm_error_mv",
             "sense_drop_mv", "stage1_gain_db", "sense_stage1")
    rows = [[corner] + [f"{run[name]:.4g}" for name in names] for corner, run in runs.items()]
    return {"title": "Sign-off op and ac benches on the extracted netlist, tuning pair off",
            "head": ["corner", *names], "rows": rows}


def bench_failures(runs):
    """The specification's and the project's bounds that the benches judge, at each run."""
    bounds = {"stage1_gain_db": GAIN_ROW_DB, "stage1_ua": (None, STAGE_BUDGET_UA), "bias_ua": (None, BIAS_BUDGET_UA),
              "sense_stage1": (0.0, None), "sense_cm_error_mv": (-30.0, 30.0), "sense_drop_mv": (5.0, 330.0)}
    failed = []
    for corner, run in runs.items():
        for name, (low, high) in bounds.items():
            value = run[name]
            if (low is not None and value < low) or (high is not None and value > high):
                failed.append(f"{corner}: {name} = {value:.4g}")
    return failed


def extracted_failures(runs):
    return [f"{corner}: {part} keeps {value:.0f} mV" for corner, run in runs.items()
            for part, value in run["headroom"].items() if part not in TUNING and value < HEADROOM_MV]


def noise_table(runs):
    names = [name for name, _ in NOISE_GROUPS] + [BIAS_GROUP]
    rows = []
    for corner, run in runs.items():
        total = sum(run["noise_parts"].values())
        rows.append([corner] + [f"{run['noise_parts'][name] / total:.2e}" for name in names])
    return {"title": "Share of the output noise power at 1 MHz by group, tuning pair off",
            "head": ["corner"] + names, "rows": rows}


def gate_table(op_pa, tran_pa, moved_mv, corner="tt"):
    return {"title": f"Gate current of one input device at {corner}, op against a transient of its gate on 100 pF",
            "head": ["op pA", "transient pA", "transient over op", "gate moved mV"],
            "rows": [[f"{op_pa:.3f}", f"{tran_pa:.3f}", f"{tran_pa / op_pa:.3f}", f"{moved_mv:.2f}"]]}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--markdown", action="store_true")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    parser.add_argument("--parts", default="stage,offset,loops,stack",
                        help="comma-separated: stage, offset, loops, stack, extracted, crossings")
    parser.add_argument("--netlist", default=str(EXTRACTED),
                        help="extracted netlist of capsense_amp for --parts extracted")
    args = parser.parse_args()
    parts = set(args.parts.split(","))
    unknown = parts - {"stage", "offset", "loops", "stack", "extracted", "crossings"}
    if unknown:
        parser.error(f"unknown parts: {', '.join(sorted(unknown))}")

    render = markdown if args.markdown else plain
    failed = []
    try:
        found = []
        if "stage" in parts:
            corners = list(sim.CORNERS) + list(sim.CROSSINGS)
            estimate = gmid.estimate_stage1(sizing.stage1_sizes(), gmid.PseudoNoise.load())
            runs = run_corners(corners, args.jobs)
            tuned = run_corners(corners, args.jobs, tuned=True)
            print("\n".join(gmid.report(estimate)))
            print()
            found += [sensing_table(runs), gate_table(*gate_current_tran())]
            found += estimate_tables(estimate, runs["tt"])
            found += [estimate_tables(estimate, tuned["tt"])[0] | {"title": "Estimate beside the design bench at tt, "
                                                                             "tuning pair at the largest trim"}]
            found += [stage_table(runs, "Design bench at each corner and crossing, tuning pair off"),
                      stage_table(tuned, "Design bench with the tuning pair at the largest trim"),
                      headroom_table(runs, tuned), noise_table(runs)]
            failed += failures(estimate, runs, tuned)
        if "offset" in parts:
            from kotori_cells.design import mismatch
            offset = mismatch.offset_study(jobs=args.jobs)
            found += mismatch.study_tables(offset)
            failed += mismatch.failures(offset)
        if "loops" in parts:
            from kotori_cells.design import bias_loops
            found += bias_loops.loop_tables(jobs=args.jobs) + bias_loops.powerup_tables()
        if "extracted" in parts:
            extracted = extracted_runs(args.netlist, list(HEADROOM_CORNERS), args.jobs)
            schematic = run_corners(list(HEADROOM_CORNERS), args.jobs)
            found += [extracted_levels_table(extracted), extracted_table(extracted, schematic)]
            failed += extracted_failures(extracted)
        if "crossings" in parts:
            benches = bench_runs(args.netlist, list(sim.CROSSINGS), args.jobs)
            found += [bench_table(benches)]
            failed += bench_failures(benches)
        if "stack" in parts:
            from kotori_cells.design import pseudo_stack
            found += pseudo_stack.tables(pseudo_stack.sweep(jobs=min(args.jobs, pseudo_stack.MAX_JOBS)))
        print("\n\n".join(render(table) for table in found))
    except (ValueError, RuntimeError) as error:
        sys.exit(f"study_stage1: {error}")
    if failed:
        sys.exit("study_stage1: the stage misses a bound\n" + "\n".join(failed))


if __name__ == "__main__":
    main()
