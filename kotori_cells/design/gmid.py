# ==============================================================================
# gmid.py    first-stage gain and noise estimate
# ==============================================================================

import math
from dataclasses import dataclass, replace
from pathlib import Path
from typing import NamedTuple

from .. import sim
from ..gmid import STAGES, TABLES, Stage1Sizes, TableError, check_preamble, fields, parse_number, read_lines

PSEUDO_COLUMNS  = ("corner", "w_um", "l_um", "r0_ohm", "sin_1m", "c_b_f")
PSEUDO_FILE     = "pseudo_res.csv"
TABLE_FREQUENCY = 1e6
NOISE_CORNERS   = ("tt", "ff_hot")


# ------------------------------------------------------------------------------
# Pseudo-resistor noise
# ------------------------------------------------------------------------------

class PseudoCorner(NamedTuple):
    sin_1m: float
    c_b_f: float
    r0: float


def largest(figures):
    """(value, name) of the largest figure; a tie goes to the corner listed first in sim.CORNERS."""
    if not figures:
        raise ValueError("no figures to pick from")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} figure {value!r} is not finite")
    best = max(figures.values())
    order = list(sim.CORNERS)
    tied = [name for name, value in figures.items() if value == best]
    name = min(tied, key=lambda corner: (order.index(corner) if corner in order else len(order), corner))
    return best, name


@dataclass(frozen=True)
class PseudoNoise:
    corners: dict
    w: float = None
    l: float = None

    @classmethod
    def load(cls, folder=TABLES):
        return cls.read(Path(folder) / PSEUDO_FILE)

    @classmethod
    def read(cls, path):
        lines = read_lines(path)
        check_preamble(path, lines, PSEUDO_COLUMNS)

        corners = {}
        sizes = set()
        for number, line in enumerate(lines[3:], start=4):
            cells = fields(path, number, line, PSEUDO_COLUMNS)
            corner = cells.pop("corner")
            if corner not in sim.CORNERS:
                raise TableError(f"{path} line {number}: corner {corner!r} is not one of {', '.join(sim.CORNERS)}")
            if corner in corners:
                raise TableError(f"{path} line {number}: corner {corner} appears twice")
            row = {column: parse_number(path, number, column, text) for column, text in cells.items()}
            for column, value in row.items():
                if not value > 0:
                    raise TableError(f"{path} line {number}: {column} {value:g} is not positive")
            sizes.add((row["w_um"], row["l_um"]))
            if len(sizes) > 1:
                raise TableError(f"{path} line {number}: size w {row['w_um']:g} l {row['l_um']:g} um "
                                 f"differs from the rows above")
            corners[corner] = PseudoCorner(row["sin_1m"], row["c_b_f"], row["r0_ohm"])

        for corner in NOISE_CORNERS:
            if corner not in corners:
                raise TableError(f"{path}: no {corner} row")
        w, l = sizes.pop()
        return cls(corners, w, l)

    def __getitem__(self, corner):
        if corner not in self.corners:
            raise ValueError(f"the pseudo-resistor figures hold no {corner} corner")
        return self.corners[corner]

    def worst(self):
        """(sin_1m, corner) of the noisiest corner."""
        return largest({corner: figures.sin_1m for corner, figures in self.corners.items()})


# ------------------------------------------------------------------------------
# Stage-1 estimate
# ------------------------------------------------------------------------------

def output_conductance(gm_diode, gds_diode, gds_source, gds_input, gds_cascode, gm_cascode):
    return gm_diode + gds_diode + gds_source + gds_input * gds_cascode / gm_cascode


def stage_gain(gm1, g_out, c_out, frequency):
    return gm1 / abs(complex(g_out, 2 * math.pi * frequency * c_out))


def cascode_share(gm_cascode, capacitance, frequency):
    """Share of the cascode's drain noise that reaches the output."""
    admittance = complex(0, 2 * math.pi * frequency * capacitance)
    return abs(admittance / (gm_cascode + admittance)) ** 2


def bridge_referred(side_psd, gm1, attenuation):
    """Density at the bridge of a drain noise present on both sides, uncorrelated."""
    return math.sqrt(2 * side_psd) / gm1 / attenuation


def pseudo_referred(side_psd, frequency, bridge_c):
    """Density at the bridge of a current noise into B on both sides."""
    return math.sqrt(2 * side_psd) / (2 * math.pi * frequency * bridge_c)


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


@dataclass(frozen=True)
class Stage1Estimate:
    sizes: Stage1Sizes
    frequency: float
    bridge_c: float
    gm1: float
    g_out: float
    c_out: float
    gain: float
    gain_db: float
    c_in: float
    attenuation: float
    contributions: dict
    worst: tuple

    def total(self, corner):
        if corner not in NOISE_CORNERS:
            raise ValueError(f"corner = {corner!r} is not one of {', '.join(NOISE_CORNERS)}")
        terms = [self.contributions[name] for name in STAGES] + [self.contributions[f"pseudo_{corner}"]]
        return root_sum_square(terms)


def estimate_stage1(sizes, pseudo, frequency=1e6, bridge_c=400e-15):
    # Drain and pseudo-resistor noise are tabulated at one frequency only.
    if not math.isclose(frequency, TABLE_FREQUENCY, rel_tol=1e-9):
        raise ValueError(f"frequency = {frequency:g} Hz, the noise tables hold {TABLE_FREQUENCY:g} Hz only")
    if not (math.isfinite(bridge_c) and bridge_c > 0):
        raise ValueError(f"bridge_c = {bridge_c:g} F must be positive")
    first, cascode, diode, source = sizes.devices

    # gain
    gm1 = first.point.gm_id * first.current
    gm_cascode = cascode.point.gm_id * cascode.current
    g_out = output_conductance(diode.point.gm_id * diode.current, diode.point.gds_id * diode.current,
                               source.point.gds_id * source.current, first.point.gds_id * first.current,
                               cascode.point.gds_id * cascode.current, gm_cascode)
    c_out = diode.point.cgg_w * diode.w
    gain = stage_gain(gm1, g_out, c_out, frequency)

    # input divider
    c_in = first.point.cgg_w * first.w + pseudo["tt"].c_b_f
    attenuation = bridge_c / (bridge_c + c_in)

    # noise at the bridge
    drain = {device.name: device.point.sid_w * device.w for device in sizes.devices}
    drain["cascode"] *= cascode_share(gm_cascode, cascode.point.cgg_w * cascode.w, frequency)
    contributions = {name: bridge_referred(psd, gm1, attenuation) for name, psd in drain.items()}
    for corner in NOISE_CORNERS:
        contributions[f"pseudo_{corner}"] = pseudo_referred(pseudo[corner].sin_1m, frequency, bridge_c)

    estimate = Stage1Estimate(sizes, frequency, bridge_c, gm1, g_out, c_out, gain, 20 * math.log10(gain),
                              c_in, attenuation, contributions, None)
    totals = {corner: estimate.total(corner) for corner in NOISE_CORNERS}
    return replace(estimate, worst=largest(totals))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(estimate):
    """Sizes and figures of one estimate as lines of text."""
    lines = [f"{'device':8} {'kind':4} {'finger um':>9} {'fingers':>7} {'W um':>8} {'L um':>5} "
             f"{'I uA':>6} {'gm/ID 1/V':>9} {'VGS V':>6} {'VDS V':>6} {'VDSAT V':>7}"]
    for device in estimate.sizes.devices:
        point = device.point
        lines.append(f"{device.name:8} {device.kind:4} {device.finger:9.2f} {device.fingers:7d} "
                     f"{device.w:8.2f} {device.l:5.2f} {device.current * 1e6:6.2f} {point.gm_id:9.2f} "
                     f"{point.vgs:6.3f} {device.vds:6.3f} {point.vdsat:7.3f}")

    frequency = estimate.frequency / 1e6
    lines += [
        "",
        f"gm1                  {estimate.gm1 * 1e6:8.2f} uS",
        f"g_out                {estimate.g_out * 1e6:8.3f} uS",
        f"C_out                {estimate.c_out * 1e15:8.2f} fF",
        f"gain at {frequency:g} MHz       {estimate.gain_db:8.2f} dB ({estimate.gain:.2f} V/V)",
        f"c_in                 {estimate.c_in * 1e15:8.2f} fF",
        f"attenuation          {estimate.attenuation:8.4f} ({estimate.bridge_c * 1e15:g} fF bridge)",
        "",
        f"noise at {frequency:g} MHz referred to the bridge voltage",
    ]
    for name, value in estimate.contributions.items():
        lines.append(f"  {name:18} {value * 1e9:8.3f} nV/rtHz")
    for corner in NOISE_CORNERS:
        lines.append(f"  {'total ' + corner:18} {estimate.total(corner) * 1e9:8.3f} nV/rtHz")
    value, corner = estimate.worst
    lines.append(f"  {'worst':18} {value * 1e9:8.3f} nV/rtHz at {corner}")
    return lines
