# ==============================================================================
# resistor.py    rppd serpentine with taps and end dummies
# ==============================================================================

from typing import NamedTuple

import klayout.db as db

from .. import pdk
from . import base
from .array import box, square, whole
from .base import UM, to_dbu
from .guard_ring import GuardRingP

W_MIN        = 0.5     # Rppd.a
W_MAX        = 10.0
LENGTH_MIN   = 0.5     # Rppd.e
LENGTH_MAX   = 100.0
RUNS_MAX     = 8
SEGMENTS_MAX = 64
DUMMIES_MAX  = 4

# ------------------------------------------------------------------------------
# Geometry in um
# ------------------------------------------------------------------------------

# Bodies lie at the least GatPoly space (Gat.b). At that gap the pSD, EXTBlock
# and SalBlock of neighbouring segments overlap and merge, so their own space
# rules (0.31 and 0.42 um) never apply.
BODY_SPACE = 0.18

WIRE       = 0.30    # Metal2 riser and Metal3 stripe width
VIA        = 0.19
DROP       = 0.40    # Via1 to Via2, outward from the head
STRIPE     = 0.60
RING_GAP   = 0.60    # segment outline to the ring (EXTB.c with margin)
RING_WIDTH = 0.34
RING_PITCH = 0.50


class Port(NamedTuple):
    net: str
    via: tuple          # Via1 centre on Metal1
    stripe_x: float     # Metal3 stripe centre
    outward: int        # +1 rises above the via, -1 drops below it


class Plan(NamedTuple):
    xs: list            # left body edge of every segment, dummies included
    heads: tuple        # bottom and top Metal1 head of one segment, (x0, y0, x1, y1)
    joints: list        # (left segment, head index) of every Metal1 joint
    ports: list
    inner: tuple        # ring inner box


def runs_of(value):
    if not isinstance(value, (tuple, list)) or not 1 <= len(value) <= RUNS_MAX:
        raise ValueError(f"runs = {value!r} must be a tuple of 1 to {RUNS_MAX} whole segment counts, "
                         f"each 1 to {SEGMENTS_MAX}")
    return tuple(whole(f"runs[{index}]", count, 1, SEGMENTS_MAX) for index, count in enumerate(value))


def grid_length(name, value, low, high):
    return base.gridded(name, base.within(name, value, low, high), 2 * pdk.GRID)


class Resistor(base.Primitive):
    """rppd segments of one size side by side, joined into a serpentine and tapped between runs."""

    cell_name = "resistor"

    def __init__(self, w=0.5, length=15.6, runs=(12, 11, 11), dummies=1):
        self.w = grid_length("w", w, W_MIN, W_MAX)
        self.length = grid_length("length", length, LENGTH_MIN, LENGTH_MAX)
        self.runs = runs_of(runs)
        self.dummies = whole("dummies", dummies, 1, DUMMIES_MAX)

    @property
    def segments(self):
        return sum(self.runs)

    @property
    def taps(self):
        return tuple(f"T{index}" for index in range(len(self.runs) + 1))

    @property
    def ports(self):
        return self.taps + ("VSS",)

    def run_lengths(self):
        return tuple(round(count * self.length, 6) for count in self.runs)

    # --------------------------------------------------------------------------
    # Schematic
    # --------------------------------------------------------------------------

    def module(self, name=None):
        import hdl21 as h
        from hdl21.prefix import µ
        import ihp_hdl21

        module = h.Module(name=name or self.cell_name)
        nets = {net: module.add(h.Inout(name=net)) for net in self.ports}
        rppd = ihp_hdl21.ress["rppd"]
        vss = nets["VSS"]

        # one device per run, its length the sum of its segments
        for index, run_length in enumerate(self.run_lengths()):
            params = ihp_hdl21.IhpResParams(w=round(self.w, 3) * µ, l=round(run_length, 3) * µ, m=1)
            device = rppd(params)(p=nets[f"T{index}"], n=nets[f"T{index + 1}"], b=vss)
            module.add(device, name=f"r{index + 1}")

        # end dummies as Magic extracts them, every terminal on VSS
        params = ihp_hdl21.IhpResParams(w=round(self.w, 3) * µ, l=round(self.length, 3) * µ, m=1)
        for index in range(2 * self.dummies):
            module.add(rppd(params)(p=vss, n=vss, b=vss), name=f"r_dummy{index + 1}")
        return module

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def segment_cell(self, layout):
        pdk.pcell_library()
        params = {"w": f"{self.w:.3f}u", "l": f"{self.length:.3f}u"}
        device = layout.create_cell("rppd", "SG13_dev", params)
        if device is None:
            raise pdk.PdkError("SG13_dev did not give an rppd cell")
        return device

    def plan(self, device, layout):
        """Positions of every segment, joint, port and the ring, in um, from one PCell segment."""
        metal = sorted((shape.bbox() for shape in
                        db.Region(device.begin_shapes_rec(pdk.layer(layout, "Metal1"))).merged().each()),
                       key=lambda found: found.bottom)
        if len(metal) != 2:
            raise pdk.PdkError(f"rppd PCell gave {len(metal)} Metal1 heads, expected 2")
        heads = tuple((found.left / UM, found.bottom / UM, found.right / UM, found.top / UM) for found in metal)
        extent = device.bbox()
        outline = (extent.left / UM, extent.bottom / UM, extent.right / UM, extent.top / UM)

        pitch = round(self.w + BODY_SPACE, 6)
        first = self.dummies
        count = self.segments + 2 * self.dummies
        xs = [round(index * pitch, 6) for index in range(count)]

        def centre(index):
            return round(xs[index] + self.w / 2, 6)

        def gap(index):
            return round(xs[index] + self.w + BODY_SPACE / 2, 6)

        def head_y(head):
            return round((heads[head][1] + heads[head][3]) / 2, 6)

        # active segment i meets i + 1 at the top when i is even
        joints = [(first + index, 1 if index % 2 == 0 else 0) for index in range(self.segments - 1)]

        # T0 and the far end rise beside their segment, into the gap outside it,
        # so that a first or last run of one segment keeps its stripes apart
        ports = [Port("T0", (centre(first), head_y(0)), gap(first - 1), -1)]
        ends = 0
        for index, run in enumerate(self.runs[:-1]):
            ends += run
            left, head = joints[ends - 1]
            ports.append(Port(f"T{index + 1}", (gap(left), head_y(head)), gap(left), 1 if head else -1))
        last = first + self.segments - 1
        far = 0 if self.segments % 2 == 0 else 1
        ports.append(Port(f"T{len(self.runs)}", (centre(last), head_y(far)), gap(last), 1 if far else -1))

        inner = (round(outline[0] - RING_GAP, 6), round(outline[1] - RING_GAP, 6),
                 round(xs[-1] + outline[2] + RING_GAP, 6), round(outline[3] + RING_GAP, 6))
        ring_x = round(inner[0] - RING_WIDTH / 2, 6)
        middle = round(round((outline[1] + outline[3]) / 2 / (2 * pdk.GRID)) * 2 * pdk.GRID, 6)
        ports.append(Port("VSS", (ring_x, round(middle - DROP / 2, 6)), ring_x, 1))
        return Plan(xs, heads, joints, ports, inner)

    def draw(self, layout, cell):
        device = self.segment_cell(layout)
        plan = self.plan(device, layout)
        shapes = {name: cell.shapes(pdk.layer(layout, name)) for name in
                  ("Metal1", "Via1", "Metal2", "Via2", "Metal3")}

        # segments from the kit's PCell
        for x in plan.xs:
            cell.insert(db.CellInstArray(device.cell_index(), db.Trans(to_dbu(x), 0)))

        # serpentine joints on Metal1
        def bridge(left, right, head):
            x0, y0, x1, y1 = plan.heads[head]
            box(shapes["Metal1"], plan.xs[left] + x0, y0, plan.xs[right] + x1, y1)

        for left, head in plan.joints:
            bridge(left, left + 1, head)

        # dummies bridged at both ends and strapped to the ring
        x0, y0, x1, y1 = plan.inner
        count = len(plan.xs)
        for first, last in ((0, self.dummies - 1), (count - self.dummies, count - 1)):
            for head in (0, 1):
                bridge(first, last, head)
                left = plan.xs[first] + plan.heads[head][0]
                right = plan.xs[last] + plan.heads[head][2]
                if head == 0:
                    box(shapes["Metal1"], left, y0 - RING_WIDTH / 2, right, plan.heads[0][3])
                else:
                    box(shapes["Metal1"], left, plan.heads[1][1], right, y1 + RING_WIDTH / 2)

        # Via1, Metal2 and Via2 up to one Metal3 stripe for each port
        for port in plan.ports:
            vx, vy = port.via
            sx = port.stripe_x
            square(shapes["Via1"], vx, vy, VIA)
            box(shapes["Metal2"], min(vx, sx) - WIRE / 2, vy - WIRE / 2, max(vx, sx) + WIRE / 2, vy + WIRE / 2)
            top = vy + port.outward * DROP
            box(shapes["Metal2"], sx - WIRE / 2, min(vy, top) - WIRE / 2, sx + WIRE / 2, max(vy, top) + WIRE / 2)
            square(shapes["Via2"], sx, top, VIA)
            box(shapes["Metal3"], sx - WIRE / 2, top - STRIPE / 2, sx + WIRE / 2, top + STRIPE / 2)
            base.label(layout, cell, port.net, sx, top, metal="Metal3")

        # substrate ring
        GuardRingP(plan.inner, width=RING_WIDTH, pitch=RING_PITCH, net="VSS").draw(layout, cell)
        return cell
