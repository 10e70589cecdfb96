# ==============================================================================
# mismatch.py    stage-1 offset from seeded samples and Pelgrom terms
# ==============================================================================

import math
import re
import statistics
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import pdk, sim

ROOT         = Path(__file__).resolve().parents[2]
BENCH        = ROOT / "benches" / "stage1" / "mismatch.sp"
DESIGN_BENCH = ROOT / "benches" / "stage1" / "design.sp"
LIMITS       = ROOT / "signoff" / "capsense_amp.limits.toml"
INCLUDE      = ".include ../../build/netlists/capsense_stage1.spice"
SEED_LINE    = ".options seed=1"
SECTION_LINE = ".lib cornerMOSlv.lib mos_tt_mismatch"
NOMINAL_LINE = ".lib cornerMOSlv.lib mos_tt"
COEFFICIENTS = "sg13g2_moslv_mismatch.lib"

FIGURE         = "stage1_offset_mv"
ROW            = "stage1_offset"
SEED_BASE      = 1
MAX_JOBS       = 3
DESIGN_SHARE   = 0.7
SIGMAS         = 3
STAGE_CELL     = "capsense_stage1"
PSEUDO_CELL    = "pseudo_res"
CELLS          = ((0.15, 10.0), (0.3, 20.0))
LOW_FREQUENCY  = 1e4
NODE_FREQUENCY = 1e-3

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MismatchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Stage netlists
# ------------------------------------------------------------------------------

def stage_text(stage=None):
    """Netlist text of a Stage1 object, of a netlist file, or of Stage1() as sized now."""
    if stage is None:
        from ..blocks.capsense_amp.stage1 import Stage1
        stage = Stage1()
    if isinstance(stage, (str, Path)):
        try:
            text = Path(stage).read_text()
        except OSError as error:
            raise MismatchError(f"cannot read the stage netlist {stage}: {error.strerror}") from None
    else:
        text = stage.netlist()
    if subckt_block(text, STAGE_CELL) is None:
        raise MismatchError(f"the stage netlist holds no .SUBCKT {STAGE_CELL}")
    return text


def subckt_block(text, name):
    match = re.search(rf"^\.SUBCKT\s+{name}\b.*?^\.ENDS\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    return match.group(0) if match else None


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MismatchError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def instances(text, cell):
    """Instance name to (model, parameters as written) inside one subcircuit."""
    block = subckt_block(text, cell)
    if block is None:
        raise MismatchError(f"the netlist holds no .SUBCKT {cell}")
    lines = []
    for line in block.splitlines()[1:-1]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    found = {}
    for line in lines:
        line = re.sub(r"\s*=\s*", "=", line)
        words = [word for word in line.split() if "=" not in word]
        params = dict(word.split("=", 1) for word in line.split() if "=" in word)
        if len(words) < 2 or not words[0].lower().startswith("x"):
            continue
        params = {key.lower(): value.strip("'\"") for key, value in params.items()}
        found[words[0][1:].lower()] = (words[-1].lower(), params)
    return found


def with_pseudo_cell(text, w, l):
    """The netlist with the sensing-node cell's device drawn at w by l um."""
    block = subckt_block(text, PSEUDO_CELL)
    if block is None:
        raise MismatchError(f"the netlist holds no .SUBCKT {PSEUDO_CELL}")
    changed, count = re.subn(r"\bw\s*=\s*'?[^'\s]+'?", f"w='{w:g}u'", block)
    changed, count_l = re.subn(r"\bl\s*=\s*'?[^'\s]+'?", f"l='{l:g}u'", changed)
    if count != 1 or count_l != 1:
        raise MismatchError(f".SUBCKT {PSEUDO_CELL} must hold exactly one device with w and l")
    return text.replace(block, changed)


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

def sample_deck(netlist, seed, mismatch=True):
    """The mismatch bench for one seed, reading the stage from `netlist`."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise MismatchError(f"seed = {seed!r} must be a whole number of at least 1")
    lines = BENCH.read_text().splitlines()
    changes = {
        INCLUDE:      f".include {Path(netlist).resolve()}",
        SEED_LINE:    f".options seed={seed}",
        SECTION_LINE: SECTION_LINE if mismatch else NOMINAL_LINE,
    }
    for line in changes:
        if lines.count(line) != 1:
            raise MismatchError(f"{BENCH} must hold the line {line!r} exactly once")
    return "\n".join(changes.get(line, line) for line in lines) + "\n"


def parse_sample(output, seed):
    """The one offset figure of a sample run, in mV."""
    # The op reaches its solution by dynamic gmin stepping at tt, as the
    # design bench's does; it ends at the bench's gmin, so it is accepted.
    try:
        found = sim.counted(output, {FIGURE: 1}, "sample", fallback_allowed=True)
    except sim.SimulationError as error:
        raise sim.SimulationError(f"seed {seed}: {error}") from None
    return found[FIGURE][0]


def run_sample(netlist, seed, mismatch=True):
    try:
        output = sim.run(sample_deck(netlist, seed, mismatch))
    except sim.SimulationError as error:
        raise sim.SimulationError(f"seed {seed}: {error}") from None
    return parse_sample(output, seed)


def seeds(count, base=SEED_BASE):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise MismatchError(f"count = {count!r} must be a whole number of at least 1")
    return [base + index for index in range(count)]


def check_jobs(jobs):
    if isinstance(jobs, bool) or not isinstance(jobs, int) or not 1 <= jobs <= MAX_JOBS:
        raise MismatchError(f"jobs = {jobs!r} must be 1 to {MAX_JOBS}")


def run_samples(stage=None, count=40, base=SEED_BASE, jobs=MAX_JOBS):
    """Offset in mV of each seed base to base + count - 1, in seed order."""
    return sample_text(stage_text(stage), count, base, jobs)


def each_seed(task, count, base=SEED_BASE, jobs=MAX_JOBS):
    """task(seed) for each seed base to base + count - 1, `jobs` at a time, by seed."""
    check_jobs(jobs)
    chosen = seeds(count, base)
    return dict(zip(chosen, sim.each(task, chosen, jobs)))


def sample_text(text, count, base=SEED_BASE, jobs=MAX_JOBS):
    with tempfile.TemporaryDirectory(prefix="kotori-mismatch-") as folder:
        netlist = Path(folder) / f"{STAGE_CELL}.spice"
        netlist.write_text(text)
        return each_seed(lambda seed: run_sample(netlist, seed), count, base, jobs)


# ------------------------------------------------------------------------------
# Limits and statistics
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Limit:
    name: str
    min: float
    max: float
    unit: str
    samples: int
    statistic: str

    def scaled(self, share):
        return Limit(self.name, self.min * share, self.max * share, self.unit, self.samples, self.statistic)


def finite_number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MismatchError(f"{what} = {value!r} is not a finite number")
    return float(value)


def read_limit(path=LIMITS, name=ROW):
    """The locked row `name`; it must bound a 3-sigma statistic on both sides."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise MismatchError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise MismatchError(f"{path} is not valid TOML: {error}") from None
    rows = [row for row in data.get("spec", []) if isinstance(row, dict) and row.get("name") == name]
    if len(rows) != 1:
        raise MismatchError(f"{path} holds {len(rows)} [[spec]] rows named {name}, expected 1")
    row = rows[0]
    for key in ("min", "max", "unit", "samples", "statistic"):
        if key not in row:
            raise MismatchError(f"{path}: row {name} has no {key}")
    low = finite_number(row["min"], f"{name}.min")
    high = finite_number(row["max"], f"{name}.max")
    if not low < high:
        raise MismatchError(f"{path}: row {name} has min {low:g} not below max {high:g}")
    if row["statistic"] != "3sigma":
        raise MismatchError(f"{path}: row {name} has statistic {row['statistic']!r}, expected '3sigma'")
    samples = row["samples"]
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise MismatchError(f"{path}: row {name} has samples = {samples!r}")
    return Limit(name, low, high, str(row["unit"]), samples, row["statistic"])


def largest_end(low, high):
    """Largest magnitude of the two ends and the ends that reach it."""
    finite_number(low, "mean - 3 sigma")
    finite_number(high, "mean + 3 sigma")
    ends = {"mean - 3 sigma": low, "mean + 3 sigma": high}
    largest = max(abs(low), abs(high))
    return largest, [end for end, value in ends.items() if abs(value) == largest]


def within(low, high, limit):
    return limit.min <= low and high <= limit.max


@dataclass(frozen=True)
class Statistics:
    count: int
    mean: float
    sigma: float
    low: float
    high: float
    largest: float
    largest_ends: list
    within_limit: bool
    within_target: bool


def judge(mean, sigma, count, limit, share=DESIGN_SHARE):
    """Ends of mean plus and minus 3 sigma against the limit and against share of it."""
    mean = finite_number(mean, "mean")
    sigma = finite_number(sigma, "sigma")
    if sigma < 0:
        raise MismatchError(f"sigma = {sigma:g} is negative")
    low, high = mean - SIGMAS * sigma, mean + SIGMAS * sigma
    largest, ends = largest_end(low, high)
    return Statistics(count, mean, sigma, low, high, largest, ends,
                      within(low, high, limit), within(low, high, limit.scaled(share)))


def mean_sigma(values):
    """Sample mean and sample standard deviation of `values`."""
    values = [finite_number(value, "sample") for value in values]
    if len(values) < 2:
        raise MismatchError(f"{len(values)} samples, at least 2 are needed for a sigma")
    return statistics.fmean(values), statistics.stdev(values), len(values)


def summary(values, limit, share=DESIGN_SHARE):
    """Sample mean and sample standard deviation of `values`, judged."""
    mean, sigma, count = mean_sigma(values)
    return judge(mean, sigma, count, limit, share)


# ------------------------------------------------------------------------------
# Kit coefficients
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Coefficients:
    a_vt: float     # mV um
    a_beta: float   # fraction um
    dw: float       # um
    dl: float       # um


def coefficient_file():
    return pdk.ngspice_models() / COEFFICIENTS


def read_coefficients(path=None):
    """Mismatch coefficients of sg13_lv_nmos and sg13_lv_pmos from the kit's file."""
    path = Path(path) if path else coefficient_file()
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MismatchError(f"cannot read {path}: {error.strerror}") from None
    params = {}
    for number, line in enumerate(lines, 1):
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if not match or not match.group(1).lower().endswith("_mm"):
            continue
        name = match.group(1).lower()
        if name in params:
            raise MismatchError(f"{path} line {number}: {name} is given twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MismatchError(f"{path} line {number}: {name} = {match.group(2)!r} is not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise MismatchError(f"{path} line {number}: {name} = {value!r} must be positive")
        params[name] = value
    found = {}
    for kind in ("nmos", "pmos"):
        names = [f"sg13g2_lv_{kind}_{part}_mm" for part in ("delvto", "factuo", "dw", "dl")]
        missing = [name for name in names if name not in params]
        if missing:
            raise MismatchError(f"{path} does not give {', '.join(missing)}")
        delvto, factuo, dw, dl = (params[name] for name in names)
        found[kind] = Coefficients(delvto * 1e3, factuo, dw * 1e6, dl * 1e6)
    return found


def pelgrom(a, w, l, m=1):
    """Pelgrom sigma a / sqrt(W L m), W and L in um."""
    for name, value in (("w", w), ("l", l), ("m", m)):
        if not finite_number(value, name) > 0:
            raise MismatchError(f"{name} = {value!r} must be positive")
    return a / math.sqrt(w * l * m)


def beta_sigma(coefficients, w, l, m=1, width=True):
    """Relative sigma of the current factor from mobility, length and, unless left out, width."""
    width_part = coefficients.dw / w if width else 0.0
    return math.sqrt(pelgrom(coefficients.a_beta, w, l, m) ** 2 + width_part ** 2 + (coefficients.dl / l) ** 2)


# ------------------------------------------------------------------------------
# Operating point at tt
# ------------------------------------------------------------------------------

# p-side device of each part, as ngspice names its model instance
PROBES = {
    "input":   "@n.xdut.xmn_in_p.nsg13_lv_nmos",
    "cascode": "@n.xdut.xmn_cas_p.nsg13_lv_nmos",
    "diode":   "@n.xdut.xmp_diode_p.nsg13_lv_pmos",
    "source":  "@n.xdut.xmp_source_p.nsg13_lv_pmos",
    "tune":    "@n.xdut.xmn_tune_p.nsg13_lv_nmos",
    "pseudo":  "@n.xdut.xpr_p.xm1.nsg13_lv_pmos",
}
QUANTITIES    = ("gm", "gds", "ids")
BENCH_FIGURES = ("gm_input_us", "gm_diode_us", "gds_source_us", "stage1_gain_db")


def op_deck(netlist):
    """The design bench at tt, followed by the small-signal figures of the hand calculation."""
    lines = DESIGN_BENCH.read_text().splitlines()
    if lines.count(INCLUDE) != 1:
        raise MismatchError(f"{DESIGN_BENCH} must include the stage netlist exactly once ({INCLUDE})")
    if lines.count(".control") != 1 or lines.count(".endc") != 1:
        raise MismatchError(f"{DESIGN_BENCH} must hold exactly one .control block")

    # differential probe currents, silent while the bench runs
    probes = ["IHANDP 0 inp dc 0 ac 0", "IHANDN inn 0 dc 0 ac 0", "", ".control"]

    extra = ["", "* hand calculation", "op"]
    for part, probe in PROBES.items():
        for quantity in QUANTITIES:
            extra.append(f"let hand_{part}_{quantity} = abs({probe}[{quantity}])")
        extra.append(" ".join(["print"] + [f"hand_{part}_{quantity}" for quantity in QUANTITIES]))
    extra += [f"ac lin 1 {LOW_FREQUENCY:g} {LOW_FREQUENCY:g}",
              "let hand_gain = real((v(s1p) - v(s1n)) / (v(inp) - v(inn)))",
              "print hand_gain"]

    # Each sensing node's conductance in the differential mode is read from
    # 1 A into INP and out of INN at 1 mHz, where the 0.5 pF on a node admits
    # about 3 fS beside some 100 pS. The input gates load the nodes fully in
    # this mode, because the tail does not move.
    extra += ["alter @vbr[acmag] = 0",
              "alter @ihandp[acmag] = 1",
              "alter @ihandn[acmag] = 1",
              f"ac lin 1 {NODE_FREQUENCY:g} {NODE_FREQUENCY:g}",
              "let hand_node_g = real(2 / (v(inp) - v(inn)))",
              "print hand_node_g"]
    changes = {INCLUDE: [f".include {Path(netlist).resolve()}"], ".control": probes, ".endc": extra + [".endc"]}
    body = [part for line in lines[1:] for part in changes.get(line, [line])]
    return "\n".join([lines[0], sim.header("tt").rstrip("\n")] + body) + "\n"


def op_names():
    names = [f"hand_{part}_{quantity}" for part in PROBES for quantity in QUANTITIES]
    return names + ["hand_gain", "hand_node_g"] + list(BENCH_FIGURES)


def parse_op(output):
    # The op needs dynamic gmin stepping, as in the design bench (see parse_sample).
    found = sim.counted(output, {name: 1 for name in op_names()}, "tt operating point", fallback_allowed=True)
    return {name: values[0] for name, values in found.items()}


def run_op(text):
    with tempfile.TemporaryDirectory(prefix="kotori-mismatch-op-") as folder:
        netlist = Path(folder) / f"{STAGE_CELL}.spice"
        netlist.write_text(text)
        deck = op_deck(netlist)

        # start the op from the voltages of a temperature sweep (see sim.settled_nodes)
        lines = deck.splitlines()
        split = lines.index(".control")
        circuit = "\n".join(line for line in lines[1:split] if not line.startswith((".lib", ".param vdd", ".temp")))
        nodes = sim.settled_nodes(circuit, "tt")
        deck = "\n".join(lines[:split] + [sim.nodeset(nodes).rstrip("\n")] + lines[split:]) + "\n"
        return parse_op(sim.run(deck))


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

# term, part, instances of both sides, path of its error to the output
TERMS = (
    ("input pair",         "input",   ("mn_in_p", "mn_in_n"),         "input"),
    ("sensing-node cells", "pseudo",  ("pr_p", "pr_n"),               "cell"),
    ("load diodes",        "diode",   ("mp_diode_p", "mp_diode_n"),   "load"),
    ("load sources",       "source",  ("mp_source_p", "mp_source_n"), "load"),
    ("cascodes",           "cascode", ("mn_cas_p", "mn_cas_n"),       "cascode"),
    ("tuning pair",        "tune",    ("mn_tune_p", "mn_tune_n"),     "load"),
)
COMMON = "common-mode loop, tail and bias"


@dataclass(frozen=True)
class Size:
    kind: str
    w: float
    l: float
    m: int

    @property
    def text(self):
        return f"{self.w:g}/{self.l:g} x {self.m}" if self.m != 1 else f"{self.w:g}/{self.l:g}"


@dataclass(frozen=True)
class Term:
    name: str
    size: Size
    sigma_vt: float      # mV, one device
    sigma_beta: float    # relative, one device
    transfer: float      # output mV per mV of threshold shift
    sigma_out: float     # mV at the output, both sides
    sigma_out_vt: float  # threshold part of sigma_out


@dataclass(frozen=True)
class HandOffset:
    cell: tuple
    gain: float
    gain_1m_db: float
    g_out: float
    node_g: float
    cell_g: float
    loaded: bool
    terms: list

    @property
    def sigma(self):
        return math.sqrt(sum(term.sigma_out ** 2 for term in self.terms))

    @property
    def sigma_vt(self):
        return math.sqrt(sum(term.sigma_out_vt ** 2 for term in self.terms))

    @property
    def gate_g(self):
        return self.node_g - self.cell_g

    def share(self, term):
        return (term.sigma_out / self.sigma) ** 2


def device_size(text, label, cell=STAGE_CELL):
    """Kind and size in um of one instance of `cell`, looking inside the sensing-node cell."""
    stage = instances(text, cell)
    if label not in stage:
        raise MismatchError(f".SUBCKT {cell} has no instance x{label}")
    model, params = stage[label]
    if model == PSEUDO_CELL:
        inner = list(instances(text, PSEUDO_CELL).values())
        if len(inner) != 1:
            raise MismatchError(f".SUBCKT {PSEUDO_CELL} must hold exactly one device")
        model, params = inner[0]
    kinds = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
    if model not in kinds:
        raise MismatchError(f"x{label} is a {model}, not an sg13_lv device")
    for key in ("w", "l"):
        if key not in params:
            raise MismatchError(f"x{label} gives no {key}")
    m = spice_number(params.get("m", "1"))
    if m != round(m) or m < 1:
        raise MismatchError(f"x{label} has m = {params['m']!r}")
    w, l = (round(spice_number(params[key]) * 1e6, 6) for key in ("w", "l"))
    return Size(kinds[model], w, l, int(round(m)))


def transfers(path, part, op, g_out, gain, cell_g, node_g):
    """Output volts per volt of threshold shift and per ampere of current error of one device."""
    gm = op[f"hand_{part}_gm"]
    if path == "input":
        # The input gate current follows the channel charge, so a threshold
        # shift also moves the gate through the sensing node's resistance.
        return gain * cell_g / node_g, 1 / g_out
    if path == "cell":
        # A cell's threshold shift drives gm times the shift into its node,
        # which the cell and the input gate share.
        return gain * gm / node_g, gain / node_g
    if path == "load":
        return gm / g_out, 1 / g_out
    gds_input = op["hand_input_gds"]
    share = gds_input / (gm + gds_input)
    return gm * share / g_out, share / g_out


def width_deck(size, current, dw):
    """Two lone copies of the cell's device at its current, one dw wider."""
    lines = [f"* sensing-node cell {size.w:g}/{size.l:g} um at {current:.4g} A, width step {dw * 1e3:g} nm",
             sim.header("tt").rstrip("\n"),
             ".options gmin=1e-15",
             "VA a 0 0.6"]
    for index, w in enumerate((size.w, size.w + dw)):
        lines += [f"I{index} b{index} 0 {current:.6e}",
                  f"X{index} b{index} b{index} a a sg13_lv_pmos w={w:.4f}u l={size.l:g}u ng=1 m={size.m}"]
    lines += [".control", "set num_threads=1", "set numdgt=10", "op",
              "let width_shift_mv = abs(v(b0) - v(b1)) * 1e3", "print width_shift_mv", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def width_shift(size, current, coefficients):
    """Shift in mV of the cell's voltage for one sigma of its drawn width, threshold and current together."""
    if not current > 0:
        raise MismatchError(f"sensing-node cell current {current:g} A must be positive")
    dw = coefficients[size.kind].dw
    output = sim.run(width_deck(size, current, dw))
    return sim.counted(output, {"width_shift_mv": 1}, "cell width step")["width_shift_mv"][0]


def hand_offset(stage=None, cell=None, op=None, coefficients=None, loaded=True):
    """Sigma of v(S1P) less v(S1N) in mV from each device's mismatch, summed in power.

    With loaded False the input gates are taken to draw a fixed current, so a
    cell passes its threshold shift to the gate one for one (finding V4).
    """
    text = stage_text(stage)
    if cell is not None:
        text = with_pseudo_cell(text, *cell)
    op = op or run_op(text)
    coefficients = coefficients or read_coefficients()
    shift = width_shift(device_size(text, "pr_p"), op["hand_pseudo_ids"], coefficients)
    return hand_text(text, op, coefficients, shift, loaded)


def hand_text(text, op, coefficients, cell_width_mv, loaded=True):
    cell_size = device_size(text, "pr_p")
    gain = op["hand_gain"]
    if not gain > 0:
        raise MismatchError(f"stage gain at {LOW_FREQUENCY:g} Hz is {gain:g}, S1P must rise with INP")
    g_out = op["hand_input_gm"] / gain
    cell_g = op["hand_pseudo_gm"] + op["hand_pseudo_gds"]
    node_g = op["hand_node_g"] if loaded else cell_g
    if not node_g >= cell_g > 0:
        raise MismatchError(f"sensing-node conductance {node_g:g} S is below the cell's own {cell_g:g} S")

    terms = []
    for name, part, labels, path in TERMS:
        per_vt, per_current = transfers(path, part, op, g_out, gain, cell_g, node_g)
        current = op[f"hand_{part}_ids"]
        sides, sides_vt, first = [], [], None
        for label in labels:
            size = device_size(text, label)
            table = coefficients[size.kind]
            sigma_vt = pelgrom(table.a_vt, size.w, size.l, size.m)
            sigma_beta = beta_sigma(table, size.w, size.l, size.m, width=path != "cell")
            vt_out = sigma_vt * per_vt
            beta_out = sigma_beta * current * per_current * 1e3
            sides.append(vt_out ** 2 + beta_out ** 2)
            sides_vt.append(vt_out ** 2)
            first = first or (size, sigma_vt, sigma_beta)
        terms.append(Term(name, *first, per_vt, math.sqrt(sum(sides)), math.sqrt(sum(sides_vt))))

    # At the cell's narrow width the kit's width sigma moves the threshold as
    # well as the current, so the width enters as one simulated shift.
    dw = coefficients[cell_size.kind].dw
    per_shift = gain * cell_g / node_g
    width = Term(f"sensing-node cell width, {dw * 1e3:g} nm, as a VT shift", cell_size, cell_width_mv, 0.0,
                 per_shift, math.sqrt(2) * cell_width_mv * per_shift, 0.0)
    terms.insert(2, width)
    return HandOffset((cell_size.w, cell_size.l), gain, op["stage1_gain_db"], g_out, node_g, cell_g, loaded, terms)


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class OffsetStudy:
    limit: Limit
    hand: HandOffset
    cells: list           # HandOffset of each cell, gate loading included
    one_for_one: list     # the same cells with the cells passing their shift one for one
    sampled: dict         # sample count to Statistics
    base: int


def cell_list(own):
    found = [own]
    for cell in CELLS:
        if not any(math.isclose(cell[0], w) and math.isclose(cell[1], l) for w, l in found):
            found.append(cell)
    return found


def offset_study(stage=None, samples=(40, 300), jobs=MAX_JOBS, base=SEED_BASE):
    """Hand calculation for the stage's cell and the named cells, and seeded samples of the stage."""
    check_jobs(jobs)
    limit = read_limit()
    coefficients = read_coefficients()
    text = stage_text(stage)
    own = device_size(text, "pr_p")
    cells, one_for_one = [], []
    for cell in cell_list((own.w, own.l)):
        changed = with_pseudo_cell(text, *cell) if cells else text
        op = run_op(changed)
        shift = width_shift(device_size(changed, "pr_p"), op["hand_pseudo_ids"], coefficients)
        cells.append(hand_text(changed, op, coefficients, shift))
        one_for_one.append(hand_text(changed, op, coefficients, shift, loaded=False))
    hand = cells[0]
    sampled = {}
    if samples:
        values = list(sample_text(text, max(samples), base, jobs).values())
        sampled = {count: summary(values[:count], limit) for count in samples}
    return OffsetStudy(limit, hand, cells, one_for_one, sampled, base)


def failures(study):
    found = []
    target = study.limit.scaled(DESIGN_SHARE)
    for count, result in study.sampled.items():
        if not result.within_limit:
            found.append(f"{count} samples: {result.low:.1f} to {result.high:.1f} mV is outside "
                         f"{study.limit.min:g} to {study.limit.max:g} mV")
        elif not result.within_target:
            found.append(f"{count} samples: {result.low:.1f} to {result.high:.1f} mV is outside the design "
                         f"target {target.min:g} to {target.max:g} mV")
    return found


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def cell_text(cell):
    return f"{cell[0]:g}/{cell[1]:g}"


def verdict(inside):
    return "within" if inside else "outside"


def hand_tables(hand):
    figures = {
        "title": f"Small-signal figures of the stage at tt, sensing-node cell {cell_text(hand.cell)} um",
        "head": ["figure", "value"],
        "rows": [
            [f"gain at {LOW_FREQUENCY / 1e3:g} kHz (V/V)", f"{hand.gain:.3f}"],
            ["gain at 1 MHz (dB)", f"{hand.gain_1m_db:.2f}"],
            ["output conductance, input gm over gain (uS)", f"{hand.g_out * 1e6:.2f}"],
            ["sensing-node cell gm + gds (pS)", f"{hand.cell_g * 1e12:.1f}"],
            ["input gate conductance, differential mode (pS)", f"{hand.gate_g * 1e12:.1f}"],
            ["part of an input threshold shift left at the gate, cell over node", f"{hand.cell_g / hand.node_g:.3f}"],
        ],
    }
    rows = []
    for term in hand.terms:
        rows.append([term.name, term.size.text, f"{term.sigma_vt:.3f}", f"{term.sigma_beta * 100:.2f}",
                     f"{term.transfer:.4g}", f"{term.sigma_out:.3f}", f"{hand.share(term):.1%}"])
    rows.append([COMMON, "", "", "", "common", "0", "0.0%"])
    rows.append(["total", "", "", "", "", f"{hand.sigma:.2f}", ""])
    rows.append(["total, threshold alone", "", "", "", "", f"{hand.sigma_vt:.2f}", ""])
    rows.append([f"{SIGMAS} sigma", "", "", "", "", f"{SIGMAS * hand.sigma:.1f}", ""])
    terms = {
        "title": f"Hand calculation of the stage-1 offset sigma at tt, both sides summed in power "
                 f"(W/L in um, sensing-node cell {cell_text(hand.cell)} um)",
        "head": ["term", "W/L x m", "sigma VT mV", "sigma beta %", "output mV per mV VT",
                 "sigma at S1P-S1N mV", "share of the power"],
        "rows": rows,
    }
    return [figures, terms]


def cell_table(study):
    target = study.limit.max * DESIGN_SHARE
    rows = []
    for loaded, plain in zip(study.cells, study.one_for_one):
        three = SIGMAS * loaded.sigma
        rows.append([cell_text(loaded.cell), f"{loaded.sigma:.2f}", f"{three:.1f}",
                     verdict(three <= target), f"{SIGMAS * plain.sigma:.1f}"])
    return {
        "title": f"Hand {SIGMAS}-sigma stage-1 offset by sensing-node cell, design target {target:g} mV",
        "head": ["cell W/L um", "sigma mV", f"{SIGMAS} sigma mV", "target",
                 f"{SIGMAS} sigma mV, cell passed one for one"],
        "rows": rows,
    }


def sampled_tables(study):
    limit, target = study.limit, study.limit.scaled(DESIGN_SHARE)
    hand = study.hand
    rows, beside = [], []
    for count, result in study.sampled.items():
        rows.append([str(count), f"{study.base} to {study.base + count - 1}", f"{result.mean:.2f}",
                     f"{result.sigma:.2f}", f"{result.low:.1f}", f"{result.high:.1f}",
                     f"{result.largest:.1f} ({', '.join(result.largest_ends)})",
                     verdict(result.within_limit), verdict(result.within_target)])
        beside.append([str(count), f"{result.sigma:.2f}", f"{hand.sigma:.2f}", f"{result.sigma / hand.sigma:.3f}",
                       f"{result.largest:.1f}", f"{SIGMAS * hand.sigma:.1f}"])
    statistics_table = {
        "title": f"Sampled stage-1 offset at tt, .options seed=N, cell {cell_text(hand.cell)} um "
                 f"(limit {limit.min:g} to {limit.max:g} mV, target {target.min:g} to {target.max:g} mV)",
        "head": ["samples", "seeds", "mean mV", "sigma mV", "mean - 3 sigma", "mean + 3 sigma",
                 "largest end mV", "limit", "target"],
        "rows": rows,
    }
    beside_table = {
        "title": "Hand calculation beside the samples",
        "head": ["samples", "sampled sigma mV", "hand sigma mV", "sampled over hand",
                 "sampled largest end mV", f"hand {SIGMAS} sigma mV"],
        "rows": beside,
    }
    return [statistics_table, beside_table]


def study_tables(study):
    found = hand_tables(study.hand) + [cell_table(study)]
    if study.sampled:
        found += sampled_tables(study)
    return found


def offset_tables(stage=None, samples=(40, 300), jobs=MAX_JOBS):
    """Tables dicts of the hand calculation and the seeded samples of one stage."""
    return study_tables(offset_study(stage, samples, jobs))
