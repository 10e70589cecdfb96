# ==============================================================================
# bias_loops.py    stage-1 bias loop gains and power-up settling
# ==============================================================================

import math
import shutil
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import pdk, sim

ROOT          = Path(__file__).resolve().parents[2]
LOOP_BENCH    = ROOT / "benches" / "stage1" / "loop.sp"
POWERUP_BENCH = ROOT / "benches" / "stage1" / "powerup.sp"
BUILT_CELL    = ROOT / "build" / "gds" / "pseudo_res.gds"
INCLUDE       = ".include capsense_stage1_loops.spice"
NETLIST_NAME  = "capsense_stage1_loops.spice"
TRAN_LINE     = "tran 1u 10m 0 1u uic"
WAVES_FILE    = "powerup.txt"
STAGE_CELL    = "capsense_stage1"

MAX_JOBS     = 3
PM_AIM       = 45.0    # deg
OP_TOLERANCE = 1e-3    # V
BAND         = 1e-3    # V
FLAT_DB      = 0.1     # change allowed over the first decade of the sweep
LOW_PHASE    = 5.0     # deg, phase allowed at the start of the sweep
STOPS        = (10e-3, 100e-3, 1.0, 10.0, 100.0)    # s
STEPS        = 10000   # stop time over the fixed maximum step

# NWell to substrate at zero bias. The kit's Magic extraction deck leaves the
# well capacitance open, so the area part is the NWell-substrate junction of
# the ESD diode (sg13g2_esd.lib, dsub_2kv_mod, cj) and the perimeter part is
# the well edge of the isolation box (diodes.lib, ddnwpsub, doutcaparea_mod,
# cjsw at xd = 0), whose ESD counterpart has no perimeter term.
AREA_CAP      = 99.77e-18     # F/um2
PERIMETER_CAP = 471.3008e-18  # F/um


class LoopError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Loops and their breaks
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Loop:
    name: str
    title: str
    closing: str   # source that closes the loop in the benches
    net: str       # driving net at the top level
    gate: str      # the opened gates at the top level


LOOPS = {
    "servo":     Loop("servo", "servo (finding T1)", "VSERVO", "inr", "servo_gate"),
    "load":      Loop("load", "load common-mode loop (finding V1)", "VLOAD", "vbp", "load_gate"),
    "reference": Loop("reference", "reference loop (finding V2)", "VREFERENCE", "ibias", "reference_gate"),
}

# INR also reaches the servo's target through mn_ref_in, VBN and the level
# network, and VBP is driven through both mp_cm_out and mn_cm_ref, so each loop
# is opened where every one of its paths passes. Opening mn_servo_n alone left
# the other path closed and measured 4 dB less; opening mp_cm_out alone measured
# 0.7 dB of loop gain.
OPENED = (
    ("xmn_servo_n",    "INR",   "SERVO_GATE"),
    ("xmn_ref_in",     "INR",   "SERVO_GATE"),
    ("xmp_source_p",   "VBP",   "LOAD_GATE"),
    ("xmp_source_n",   "VBP",   "LOAD_GATE"),
    ("xmn_ref_follow", "IBIAS", "REFERENCE_GATE"),
)
EXPORTED = ("A", "INR", "SERVO_GATE", "VBP", "LOAD_GATE", "REFERENCE_GATE")

OP_NODES = {
    "op_inp_v": "inp",
    "op_inr_v": "inr",
    "op_a_v":   "a",
    "op_vbp_v": "vbp",
    "op_vbn_v": "xdut.vbn",
}
LOOP_FIGURES = ("loop_dc_db", "loop_decade_db", "loop_low_deg", "loop_ugf_hz", "loop_pm_deg",
                "loop_ugf_last_hz", "loop_pm_last_deg")
OTA_FIGURES  = ("ota_gm_us", "ota_gds_us")

# power-up nets, their wrdata columns and their settled-node names
NETS = {
    "INP": ("v(inp)",      "inp"),
    "INN": ("v(inn)",      "inn"),
    "A":   ("v(a)",        "a"),
    "VBP": ("v(vbp)",      "vbp"),
    "VCN": ("v(xdut.vcn)", "xdut.vcn"),
    "VBN": ("v(xdut.vbn)", "xdut.vbn"),
    "S1P": ("v(s1p)",      "s1p"),
    "S1N": ("v(s1n)",      "s1n"),
}


# ------------------------------------------------------------------------------
# Stage netlist
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def loop_netlist(text):
    """The stage netlist with each loop's gates on a net of their own, brought out as ports with A, INR and VBP."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] == [".SUBCKT", STAGE_CELL] or line.split()[:2] == [".subckt", STAGE_CELL]]
    if len(starts) != 1:
        raise LoopError(f"the stage netlist holds {len(starts)} .SUBCKT {STAGE_CELL}, expected 1")
    start = starts[0]
    ends = [index for index in range(start, len(lines)) if lines[index].split()[:1] in ([".ENDS"], [".ends"])]
    if not ends:
        raise LoopError(f".SUBCKT {STAGE_CELL} has no .ENDS")
    end = ends[0]

    ports = lines[start].split()[2:]
    nets = set()
    for index in range(start + 1, end):
        words = lines[index].split()
        if words and words[0].lower().startswith("x"):
            nets.update([word for word in words[1:] if "=" not in word][:-1])
    new_nets = {new for _, _, new in OPENED}
    for net in EXPORTED:
        if net in ports:
            raise LoopError(f"{net} is a port of {STAGE_CELL} already")
        if (net in nets) == (net in new_nets):
            raise LoopError(f".SUBCKT {STAGE_CELL} {'has a net' if net in nets else 'has no net'} {net}")

    for instance, old, new in OPENED:
        found = [index for index in range(start + 1, end) if lines[index].split()[:1] == [instance]]
        if len(found) != 1:
            raise LoopError(f".SUBCKT {STAGE_CELL} holds {len(found)} instances {instance}, expected 1")
        words = lines[found[0]].split()
        if len(words) < 6 or words[2] != old:
            raise LoopError(f"the gate of {instance} is not on {old}")
        words[2] = new
        lines[found[0]] = " ".join(words)

    lines[start] = " ".join(lines[start].split() + list(EXPORTED))
    return "\n".join(lines) + "\n"


def stage_text(stage=None):
    if stage is None:
        from ..blocks.capsense_amp.stage1 import Stage1
        stage = Stage1()
    return stage.netlist()


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def bench_lines(bench, netlist):
    lines = Path(bench).read_text().splitlines()
    if lines.count(INCLUDE) != 1:
        raise LoopError(f"{bench} must hold the line {INCLUDE!r} exactly once")
    return [f".include {Path(netlist).resolve()}" if line == INCLUDE else line for line in lines]


def replace_once(lines, test, new, what):
    found = [index for index, line in enumerate(lines) if test(line)]
    if len(found) != 1:
        raise LoopError(f"the bench holds {len(found)} lines {what}, expected 1")
    return lines[:found[0]] + list(new) + lines[found[0] + 1:]


def with_corner(lines, corner):
    return [lines[0]] + sim.header(corner).splitlines() + lines[1:]


def circuit(netlist):
    """Element lines of the loop bench with every loop closed, as sim.settled_nodes takes them."""
    lines = bench_lines(LOOP_BENCH, netlist)
    if ".control" not in lines:
        raise LoopError(f"{LOOP_BENCH} has no .control block")
    body = lines[:lines.index(".control")]
    kept = [line for line in body
            if line.strip() and not line.lstrip().startswith("*") and not line.lower().startswith((".options", ".end"))]
    return "\n".join(kept) + "\n"


def break_lines(loop, well=0.0):
    lines = [f"VINJ  {loop.gate} {loop.net} 0 ac 1",
             f"IINJ  0 {loop.net} 0 ac 0",
             f"ENET  loop_net 0 {loop.net} 0 1",
             f"EGATE loop_gate 0 {loop.gate} 0 1"]
    if well:
        lines.append(f"CWELL a 0 {well:.6g}")
    return lines


def loop_deck(netlist, loop, corner, nodes, well=0.0):
    """The loop bench at one corner with `loop` broken, starting its op from `nodes`."""
    lines = bench_lines(LOOP_BENCH, netlist)
    lines = replace_once(lines, lambda line: line.split()[:1] == [loop.closing], break_lines(loop, well),
                         f"starting {loop.closing}")
    lines = replace_once(lines, lambda line: line.startswith(".options"),
                         sim.nodeset(nodes).splitlines() + [".options gmin=1e-15"], "starting .options")
    return "\n".join(with_corner(lines, corner)) + "\n"


def op_deck(netlist, corner, nodes):
    """An op of the closed stage started from `nodes`, printing the checked node voltages."""
    lines = [f"* capsense_stage1 op at {corner}", sim.header(corner).rstrip("\n"), circuit(netlist).rstrip("\n"),
             sim.nodeset(nodes).rstrip("\n"), ".options gmin=1e-15",
             ".control", "set num_threads=1", "set numdgt=10", "op"]
    lines += [f"let {name} = v({node})" for name, node in OP_NODES.items()]
    lines += ["print " + " ".join(OP_NODES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def powerup_deck(netlist, corner, stop, step):
    lines = bench_lines(POWERUP_BENCH, netlist)
    lines = replace_once(lines, lambda line: line.strip() == TRAN_LINE,
                         [f"tran {step:.6g} {stop:.6g} 0 {step:.6g} uic"], repr(TRAN_LINE))
    return "\n".join(with_corner(lines, corner)) + "\n"


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class LoopFigures:
    dc_db: float
    ugf_hz: float
    pm_deg: float
    op: dict
    ota_gm: float    # uS
    ota_gds: float   # uS


def loop_margin(values, label):
    """Phase margin of one loop run, refusing a sweep that starts above the first pole or at the wrong sense.

    The gain may cross 0 dB more than once; the lower margin of the first
    and the last crossing is kept.
    """
    if abs(values["loop_dc_db"] - values["loop_decade_db"]) > FLAT_DB:
        raise LoopError(f"{label}: the loop gain moves {values['loop_decade_db'] - values['loop_dc_db']:.3g} dB "
                        f"over the first decade, so the sweep starts above its first pole")
    if abs(values["loop_low_deg"]) > LOW_PHASE:
        raise LoopError(f"{label}: the loop phase is {values['loop_low_deg']:.1f} deg at the start of the sweep, "
                        f"not near 0 as for negative feedback")
    return min(values["loop_pm_deg"], values["loop_pm_last_deg"])


def parse_loop(output, label):
    """DC loop gain, unity-gain frequency and phase margin of one loop run; the op must not fall back."""
    names = dict.fromkeys(list(OP_NODES) + list(LOOP_FIGURES) + list(OTA_FIGURES), 1)
    values = {name: found[0] for name, found in sim.counted(output, names, label).items()}

    pm = loop_margin(values, label)
    return LoopFigures(values["loop_dc_db"], values["loop_ugf_last_hz"], pm,
                       {name: values[name] for name in OP_NODES}, values["ota_gm_us"], values["ota_gds_us"])


def check_op(op, nodes, label, tolerance=OP_TOLERANCE):
    """The op's node voltages must repeat the settled ones."""
    for name, node in OP_NODES.items():
        if node not in nodes:
            raise LoopError(f"{label}: the settled nodes hold no {node}")
        if abs(op[name] - nodes[node]) > tolerance:
            raise LoopError(f"{label}: the op puts {node} at {op[name]:.6f} V, the settled point at "
                            f"{nodes[node]:.6f} V")


def hand_ratio(figures):
    """DC loop gain over gm/gds of the servo amplifier at the op."""
    if not figures.ota_gm > 0 or not figures.ota_gds > 0:
        raise LoopError(f"servo amplifier gm {figures.ota_gm:g} uS and gds {figures.ota_gds:g} uS must be positive")
    return 10 ** (figures.dc_db / 20) / (figures.ota_gm / figures.ota_gds)


def worst(values, least=True):
    """Key and value of the least (or greatest) of `values`; the first key wins a tie."""
    if not values:
        raise LoopError("no values to pick from")
    key = (min if least else max)(values, key=values.get)
    return key, values[key]


def meets_aim(pm, aim=PM_AIM):
    return pm >= aim


# ------------------------------------------------------------------------------
# NWell capacitance at A
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Well:
    cell: str
    size: tuple      # w, l of the device in um
    source: str
    count: int
    area: float      # um2
    perimeter: float # um

    @property
    def area_cap(self):
        return self.area * AREA_CAP

    @property
    def perimeter_cap(self):
        return self.perimeter * PERIMETER_CAP

    @property
    def capacitance(self):
        return self.count * (self.area_cap + self.perimeter_cap)


def nwell_shape(path):
    """Area in um2 and perimeter in um of the one NWell island of a GDS top cell."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} is missing; make build writes it")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    region = db.Region(top.begin_shapes_rec(layout.layer(*pdk.LAYERS["NWell"]))).merged()
    islands = list(region.each())
    if len(islands) != 1:
        raise LoopError(f"{path} holds {len(islands)} NWell islands, expected 1")
    return islands[0].area() * layout.dbu ** 2, islands[0].perimeter() * layout.dbu


def wells(stage, folder):
    """The wells on A: two sensing cells and the replica cell."""
    from ..cells import library

    built = library()["pseudo_res"]
    found = []
    for cell, count, name in ((stage.pseudo, 2, "pseudo_res"), (stage.replica_pseudo, 1, "pseudo_res_replica")):
        if name == "pseudo_res" and (cell.w, cell.l) == (built.w, built.l):
            path, source = BUILT_CELL, "build/gds/pseudo_res.gds"
        else:
            path = Path(folder) / f"{name}.gds"
            cell.write_gds(path, name=name)
            source = f"PseudoResistor(w={cell.w:g}, l={cell.l:g}) drawn alone"
        area, perimeter = nwell_shape(path)
        found.append(Well(name, (cell.w, cell.l), source, count, area, perimeter))
    return found


# ------------------------------------------------------------------------------
# Corner runs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class LoopResult:
    corner: str
    loop: str
    well: float      # F added at A
    figures: LoopFigures


def run_loop(netlist, loop, corner, nodes, well=0.0):
    label = f"{corner} {loop}" + (" with the wells" if well else "")
    output = sim.run(loop_deck(netlist, LOOPS[loop], corner, nodes, well))
    figures = parse_loop(output, label)
    check_op(figures.op, nodes, label)
    return LoopResult(corner, loop, well, figures)


def corner_loops(netlist, corner, well, loops=tuple(LOOPS)):
    nodes = sim.settled_nodes(circuit(netlist), corner)
    results = []
    for loop in loops:
        results.append(run_loop(netlist, loop, corner, nodes))
        if loop == "servo" and well:
            results.append(run_loop(netlist, loop, corner, nodes, well))
    return results


def check_jobs(jobs):
    if isinstance(jobs, bool) or not isinstance(jobs, int) or not 1 <= jobs <= MAX_JOBS:
        raise LoopError(f"jobs = {jobs!r} must be 1 to {MAX_JOBS}")


def check_corners(corners):
    corners = list(corners)
    if not corners:
        raise LoopError("no corners given")
    for corner in corners:
        sim.header(corner)
    return corners


def all_corners():
    return list(sim.CORNERS) + list(sim.CROSSINGS)


def loop_results(corners=None, jobs=MAX_JOBS, stage=None, loops=tuple(LOOPS), with_wells=True):
    """Loop results of every corner, and the wells on A."""
    check_jobs(jobs)
    corners = check_corners(corners or all_corners())
    if stage is None:
        from ..blocks.capsense_amp.stage1 import Stage1
        stage = Stage1()
    with tempfile.TemporaryDirectory(prefix="kotori-loops-") as folder:
        netlist = Path(folder) / NETLIST_NAME
        netlist.write_text(loop_netlist(stage_text(stage)))
        found = wells(stage, folder) if with_wells else []
        well = sum(item.capacitance for item in found)
        results = sim.each(lambda corner: corner_loops(netlist, corner, well, loops), corners, jobs)
    return [result for group in results for result in group], found


# ------------------------------------------------------------------------------
# Power-up
# ------------------------------------------------------------------------------

def read_waves(text, columns):
    """Columns of a wrdata table with a time scale; every row must be whole and numeric."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise LoopError(f"the transient table has {max(len(lines) - 1, 0)} rows")
    names = lines[0].split()
    if names[:1] != ["time"]:
        raise LoopError(f"the transient table starts with {names[:1]}, not time")
    missing = [column for column in columns if column not in names]
    if missing:
        raise LoopError(f"the transient table has no {', '.join(missing)}")
    rows = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(names):
            raise LoopError(f"transient row of {len(words)} values under {len(names)} names: {line.strip()!r}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"unparsed transient row {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise LoopError(f"transient row is not finite: {line.strip()!r}")
        rows.append(row)
    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise LoopError("the transient times run backwards")
    return {name: [row[index] for row in rows] for index, name in enumerate(names) if name == "time" or name in columns}


def settling_time(times, values, final, band=BAND):
    """Time after which every sample stays within `band` of `final`; None when the last one is outside."""
    if not times or len(times) != len(values):
        raise LoopError(f"{len(times)} times and {len(values)} values")
    outside = [index for index, value in enumerate(values) if abs(value - final) > band]
    if not outside:
        return times[0]
    if outside[-1] == len(values) - 1:
        return None
    return times[outside[-1] + 1]


@dataclass(frozen=True)
class PowerUp:
    corner: str
    stop: float
    step: float
    times: dict      # net to settling time in s, None if not settled
    distance: dict   # net to the last value less the settled one in V


def run_powerup(netlist, corner, stop, step):
    folder = Path(tempfile.mkdtemp(prefix="kotori-powerup-"))
    try:
        sim.run(powerup_deck(netlist, corner, stop, step), folder)
        path = folder / WAVES_FILE
        if not path.is_file():
            raise LoopError(f"{corner}: the power-up run wrote no {WAVES_FILE}")
        text = path.read_text()
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    return read_waves(text, [column for column, _ in NETS.values()])


def settle_nets(waves, final, stop):
    times = {net: settling_time(waves["time"], waves[column], final[net]) for net, (column, _) in NETS.items()}
    distance = {net: waves[column][-1] - final[net] for net, (column, _) in NETS.items()}
    done = all(time is not None and time <= stop / 2 for time in times.values())
    return times, distance, done


def corner_powerup(netlist, corner):
    """Settling of each net from VDD = 0, in runs ten times longer until all settle in the first half."""
    nodes = sim.settled_nodes(circuit(netlist), corner)
    output = sim.run(op_deck(netlist, corner, nodes))
    op = {name: found[0] for name, found in sim.counted(output, dict.fromkeys(OP_NODES, 1), f"{corner} op").items()}
    check_op(op, nodes, f"{corner} op")
    final = {net: nodes[node] for net, (_, node) in NETS.items()}
    for stop in STOPS:
        step = stop / STEPS
        times, distance, done = settle_nets(run_powerup(netlist, corner, stop, step), final, stop)
        if done:
            break
    return PowerUp(corner, stop, step, times, distance)


def powerup_results(corners=("ss_cold", "ff_hot"), jobs=2, stage=None):
    check_jobs(jobs)
    corners = check_corners(corners)
    if stage is None:
        from ..blocks.capsense_amp.stage1 import Stage1
        stage = Stage1()
    with tempfile.TemporaryDirectory(prefix="kotori-powerup-") as folder:
        netlist = Path(folder) / NETLIST_NAME
        netlist.write_text(loop_netlist(stage_text(stage)))
        return sim.each(lambda corner: corner_powerup(netlist, corner), corners, jobs)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def verdict(pm):
    return "meets" if meets_aim(pm) else "misses"


def figure_cells(figures):
    return [f"{figures.dc_db:.2f}", f"{figures.ugf_hz / 1e6:#.3g}", f"{figures.pm_deg:.1f}", verdict(figures.pm_deg)]


def worst_cells(results):
    """Each figure at its worst corner: least DC gain, least unity-gain frequency, least phase margin."""
    cells = []
    for attribute in ("dc_db", "ugf_hz", "pm_deg"):
        corner, value = worst({result.corner: getattr(result.figures, attribute) for result in results})
        text = f"{value / 1e6:#.3g}" if attribute == "ugf_hz" else f"{value:.2f}" if attribute == "dc_db" else f"{value:.1f}"
        cells.append(f"{text} ({corner})")
    pm = min(result.figures.pm_deg for result in results)
    return cells + [verdict(pm)]


def loop_table(loop, results):
    head = ["corner", "DC loop gain dB", "unity gain MHz", "phase margin deg", f"aim {PM_AIM:g} deg"]
    chosen = [result for result in results if result.loop == loop]
    wells = sorted({result.well for result in chosen})
    if len(wells) > 1:
        head.insert(1, "C at A fF")
    rows = []
    for result in chosen:
        row = [result.corner] + figure_cells(result.figures)
        if len(wells) > 1:
            row.insert(1, f"{result.well * 1e15:.1f}")
        rows.append(row)
    for well in wells:
        row = ["worst"] + worst_cells([result for result in chosen if result.well == well])
        if len(wells) > 1:
            row.insert(1, f"{well * 1e15:.1f}")
        rows.append(row)
    opened = [instance[1:] for instance, _, new in OPENED if new == LOOPS[loop].gate.upper()]
    gates = "gate" if len(opened) == 1 else "gates"
    return {"title": f"Stage-1 {LOOPS[loop].title}, opened at the {gates} of {' and '.join(opened)}",
            "head": head, "rows": rows}


def well_table(found):
    rows = []
    for well in found:
        rows.append([well.cell, f"{well.size[0]:g}/{well.size[1]:g}", well.source, str(well.count),
                     f"{well.area:.2f}", f"{well.perimeter:.2f}", f"{well.area_cap * 1e15:.2f}",
                     f"{well.perimeter_cap * 1e15:.2f}", f"{well.capacitance * 1e15:.1f}"])
    rows.append(["total at A", "", "", "", "", "", "", "", f"{sum(well.capacitance for well in found) * 1e15:.1f}"])
    return {"title": f"NWell capacitance to substrate on A at zero bias ({AREA_CAP * 1e18:.2f} aF/um2, "
                     f"{PERIMETER_CAP * 1e18:.1f} aF/um)",
            "head": ["cell", "W/L um", "NWell from", "count", "area um2", "perimeter um", "area fF",
                     "perimeter fF", "total fF"],
            "rows": rows}


def summary_table(results):
    rows = []
    for loop in LOOPS:
        for well in sorted({result.well for result in results if result.loop == loop}):
            chosen = {result.corner: result.figures.pm_deg for result in results
                      if result.loop == loop and result.well == well}
            corner, pm = worst(chosen)
            name = loop + (f", {well * 1e15:.1f} fF at A" if well else "")
            rows.append([name, f"{pm:.1f}", corner, f"{PM_AIM:g}", verdict(pm)])
    return {"title": "Least phase margin of each loop over the corners and crossings",
            "head": ["loop", "phase margin deg", "corner", "aim deg", "verdict"], "rows": rows}


def loop_tables(corners=None, jobs=MAX_JOBS, stage=None):
    """Tables of the three bias loops at each corner, the wells on A, and a summary."""
    results, found = loop_results(corners, jobs, stage)
    return [well_table(found)] + [loop_table(loop, results) for loop in LOOPS] + [summary_table(results)]


def settle_text(time, stop):
    return f"> {stop * 1e3:.4g}" if time is None else f"{time * 1e3:.3g}"


def powerup_table(results):
    rows = []
    for result in results:
        rows.append([result.corner, f"{result.stop * 1e3:.4g}", f"{result.step * 1e6:.4g}"]
                    + [settle_text(result.times[net], result.stop) for net in NETS])
    longest = ["longest", "", ""]
    for net in NETS:
        # an unsettled net counts as its run's stop time, and beyond any settled one
        chosen = {result.corner: (math.inf if result.times[net] is None else result.times[net]) for result in results}
        corner, time = worst(chosen, least=False)
        stop = next(result.stop for result in results if result.corner == corner)
        longest.append(f"{settle_text(None if math.isinf(time) else time, stop)} ({corner})")
    rows.append(longest)
    return {"title": f"Settling from VDD = 0 to within {BAND * 1e3:g} mV of the settled op, ms",
            "head": ["corner", "run ms", "max step us"] + list(NETS), "rows": rows}


def distance_table(results):
    rows = [[result.corner] + [f"{result.distance[net] * 1e3:.3f}" for net in NETS] for result in results]
    return {"title": "Last value of the power-up run less the settled op, mV",
            "head": ["corner"] + list(NETS), "rows": rows}


def powerup_tables(corners=("ss_cold", "ff_hot"), jobs=2, stage=None):
    """Tables of the power-up settling time of each net and of its last value."""
    results = powerup_results(corners, jobs, stage)
    return [powerup_table(results), distance_table(results)]
