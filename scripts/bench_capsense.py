#!/usr/bin/env python3
# ==============================================================================
# bench_capsense.py    settled op and ac benches of capsense_amp
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kotori_cells import sim  # noqa: E402

BENCHES  = ROOT / "benches" / "capsense_amp"
NETLIST  = ".include ../../build/netlists/capsense_amp.spice"
COMMON   = ".include common.inc"
CORNER   = (".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
            ".param vdd=1.2", ".temp 27")
SETTLED_MV = 1.0

# A 5 C step reached the levels of a 1 C step within 0.13 mV at ss_cold on the
# extracted netlist, in a fifth of the time, and the op still has to
# reproduce them within SETTLED_MV.
SWEEP_STEP = 5.0

# nets held to the sweep, with the figure that prints each
LEVELS = {
    "inp":      "inp_v",
    "inn":      "inn_v",
    "xdut.inr": "inr_v",
    "xdut.a":   "a_v",
    "xdut.vbp": "vbp_v",
    "xdut.vbn": "vbn_v",
    "xdut.s1p": "s1p_v",
    "xdut.s1n": "s1n_v",
}

FIGURES = {
    "op": ("idd_ua", "stage1_ua", "bias_ua", "stage1_offset_mv", "sense_cm_v", "sense_cm_error_mv",
           "sense_drop_mv"),
    "ac": ("stage1_gain_db", "sense_stage1"),
}

# Whole-amplifier measures fail while the outputs are undriven; a failed one
# prints no figure and leaves its row unmeasured.
MAY_FAIL = {
    "op": (),
    "ac": ("gain_1m_db", "flat_100k_db", "flat_2m_db", "sense_out"),
}


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck_parts(bench, header, netlist):
    """Title, circuit and control block of one bench under a sign-off header and netlist."""
    path = BENCHES / f"{bench}.sp"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    for line in (NETLIST, COMMON) + CORNER:
        if lines.count(line) != 1:
            raise BenchError(f"{path.name} must hold the line {line!r} exactly once")
    if lines.count(".control") != 1:
        raise BenchError(f"{path.name} must hold exactly one .control block")
    replaced = {CORNER[0]: header.rstrip("\n"), NETLIST: f".include {Path(netlist).resolve()}",
                COMMON: f".include {BENCHES / 'common.inc'}"}
    lines = [replaced.get(line, line) for line in lines if line not in CORNER[1:]]
    split = lines.index(".control")
    return lines[0], "\n".join(lines[1:split]) + "\n", "\n".join(lines[split:]) + "\n"


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

def read_figures(output, failed, bench):
    """Figures of one run: each printed exactly once, a failed measure printing none."""
    may_fail = MAY_FAIL[bench]
    counts = {name: 1 for name in FIGURES[bench] + tuple(LEVELS.values())}
    counts |= {name: 1 for name in may_fail if name not in failed}
    printed = {match.group(1) for match in map(sim.FIGURE.match, output.splitlines()) if match}
    both = sorted(set(may_fail) & failed & printed)
    if both:
        raise BenchError(f"{bench}: {', '.join(both)} both failed and printed")
    found = sim.counted(output, counts, bench, fallback_allowed=True)
    return {name: values[0] for name, values in found.items()}


def settle_miss(figures, nodes, label):
    """Largest distance in mV from an op level to the swept one, and its net; past SETTLED_MV it is refused."""
    worst_net, worst_mv = None, -1.0
    for net in sorted(LEVELS):
        if net not in nodes:
            raise BenchError(f"{label}: the temperature sweep gave no voltage for {net}")
        miss = abs(figures[LEVELS[net]] - nodes[net]) * 1e3
        if miss > worst_mv:
            worst_net, worst_mv = net, miss
    if worst_mv > SETTLED_MV:
        raise BenchError(f"{label}: the op put {worst_net} at {figures[LEVELS[worst_net]]:.6f} V, "
                         f"{worst_mv:.3f} mV from the sweep's {nodes[worst_net]:.6f} V")
    return worst_net, worst_mv


def report(figures, bench, worst_net, worst_mv):
    names = [name for name in FIGURES[bench] + MAY_FAIL[bench] if name in figures]
    lines = [f"{name} = {figures[name]:.8g}" for name in names]
    lines += ["", "* settled levels, op started from the temperature sweep"]
    lines += [f"{LEVELS[net]} = {figures[LEVELS[net]]:.8g}" for net in LEVELS]
    lines += [f"settle_miss_mv = {worst_mv:.4g}", f"* largest miss at {worst_net}"]
    failed = [name for name in MAY_FAIL[bench] if name not in figures]
    if failed:
        lines.append(f"* measures failed, no figure: {', '.join(failed)}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def settled_run(bench, header, netlist, folder, label, extra=()):
    """One bench from a temperature sweep, with `extra` control lines before .endc.

    Returns the output, the figures and the largest miss of an op level from
    the sweep, with its net.
    """
    title, circuit, control = deck_parts(bench, header, netlist)
    if extra:
        lines = control.splitlines()
        end = lines.index(".endc")
        control = "\n".join(lines[:end] + list(extra) + lines[end:]) + "\n"

    sweep = Path(folder) / "sweep"
    sweep.mkdir(parents=True, exist_ok=True)
    nodes = sim.settled_nodes_from_header(circuit, header, label, step=SWEEP_STEP, folder=sweep)

    run = Path(folder) / bench
    run.mkdir(parents=True, exist_ok=True)
    deck = f"{title}\n{header}{circuit}{sim.nodeset(nodes)}{control}"
    output, failed = sim.run_measured(deck, MAY_FAIL[bench], folder=run)
    (run / "run.log").write_text(output)

    figures = read_figures(output, failed, bench)
    worst_net, worst_mv = settle_miss(figures, nodes, label)
    return output, figures, worst_net, worst_mv


def run_bench(bench, header_path, netlist, folder, temp=None):
    try:
        header = Path(header_path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the header {header_path}: {error.strerror}") from None
    label = header.splitlines()[0].lstrip("* ").strip() if header.strip() else bench
    if temp is not None and sim.header_temperature(header) != float(temp):
        raise BenchError(f"{label}: the header's temperature is not SIGNOFF_TEMP = {temp}")
    _, figures, worst_net, worst_mv = settled_run(bench, header, netlist, folder, label)
    return report(figures, bench, worst_net, worst_mv)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(FIGURES))
    args = parser.parse_args()
    try:
        names = environment()
        print(run_bench(args.bench, names["SIGNOFF_HEADER"], names["SIGNOFF_NETLIST"], names["SIGNOFF_DIR"],
                        names["SIGNOFF_TEMP"]))
    except (RuntimeError, ValueError, OSError) as error:
        sys.exit(f"bench_capsense: {error}")


if __name__ == "__main__":
    main()
