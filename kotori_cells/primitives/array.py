# ==============================================================================
# array.py    rows of matched fingers on shared diffusion
# ==============================================================================

import numbers
from typing import NamedTuple

import klayout.db as db

from .. import pdk
from . import base
from .base import UM, to_dbu
from .guard_ring import GuardRingN, GuardRingP

SOURCE = "S"
KINDS = ("nmos", "pmos")

FINGER_MAX = 10.0
L_MIN = 0.13
L_MAX = 10.0
DUMMIES_MAX = 4
ROWS_MAX = 8

# ------------------------------------------------------------------------------
# Geometry in um
# ------------------------------------------------------------------------------

# One PCell finger is a diffusion column, a gate and a second column. The
# second column of one finger lies exactly on the first of the next, so the
# diffusion is shared.
COLUMN      = 0.30    # diffusion column width (Cnt.a + 2 Cnt.c)
COLUMN_GAP  = 0.38    # column to column less L (Cnt.a + 2 Cnt.f)
POLY_OFFSET = 0.34    # column edge to gate edge (Cnt.c + Cnt.a + Cnt.f)
COLUMN_MID  = 0.15

STRIP       = 0.21    # Metal1 below the row, holds Via1 (V1.c)
WIRE        = 0.30    # Metal2 bus and Metal3 trunk
WIRE_PITCH  = 0.55
VIA         = 0.19
BUS_START   = 0.40    # Activ bottom to the first bus
GATE_START  = 0.60    # Activ top to the first gate bus

BAR_LOW     = 0.10    # Activ top to the gate bar (Gat.d)
BAR_HIGH    = 0.43    # contact top plus Cnt.d
BAR_MIN     = 0.30
CONT_LOW    = 0.20    # keeps the pad 0.2 um above the column Metal1 (M1.b)
PAD         = 0.29    # contact plus M1.c1 on both sides
STRAP       = 0.30
ROW_GAP     = 0.40
TRUNK_GAP   = 0.60
TRUNK_MIN   = 0.60
RING_GAP    = 0.60
PSD_OVER    = 0.60    # pSD over the gate bars of a PMOS row

LATCHUP     = 20.0    # LU.a, LU.b
RING_WIDTH  = 0.34
RING_PITCH  = 0.5


class Finger(NamedTuple):
    gate: str
    l: float
    dummy: bool = False
    branch: str = "dummy"


class Unit(NamedTuple):
    """Fingers between two source columns, with the nets of the columns inside."""
    fingers: tuple
    inner: tuple


class RowPlan(NamedTuple):
    fingers: list
    columns: list
    xs: list
    base_y: float
    bottom: float
    bus_y: dict
    gate_y: dict
    channel_top: float


class Plan(NamedTuple):
    rows: list
    buses: dict
    trunks: dict
    width: float
    left_edge: float
    right_edge: float
    inner: tuple


class Device(NamedTuple):
    name: str
    d: str
    g: str
    s: str
    w: float
    l: float
    ng: int
    m: int


def snap(value, outward):
    step = to_dbu(pdk.GRID)
    units = to_dbu(value)
    return (-(-units // step) if outward > 0 else units // step) * step / UM


# ------------------------------------------------------------------------------
# Parameter checks shared by the array primitives
# ------------------------------------------------------------------------------

def kind_name(value):
    if value not in KINDS:
        raise ValueError(f"kind = {value!r} must be one of {', '.join(KINDS)}")
    return value


def whole(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} = {value!r} must be a whole number from {low} to {high}")
    value = int(value)
    if value < low or value > high:
        raise ValueError(f"{name} = {value} is outside the allowed range {low} to {high}")
    return value


def even(name, value, low, high):
    value = whole(name, value, low, high)
    if value % 2:
        raise ValueError(f"{name} = {value} must be even ({low} to {high}), because each unit "
                         "is a pair of fingers between two source columns")
    return value


def flag(name, value):
    if not isinstance(value, bool):
        raise ValueError(f"{name} = {value!r} must be True or False")
    return value


def length(name, value):
    return base.gridded(name, base.within(name, value, L_MIN, L_MAX), 2 * pdk.GRID)


def finger_width(name, value, low, step):
    value = base.within(name, value, low, FINGER_MAX)
    return base.gridded(name, value, step)


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

class MatchedArray(base.Primitive):
    """Rows of units on shared diffusion, dummies at both ends, buses, trunks and a ring."""

    kind = "nmos"
    finger = 1.0
    dummies = 1
    size_parameters = "the finger, l, finger count or row count"

    # --------------------------------------------------------------------------
    # What a primitive supplies
    # --------------------------------------------------------------------------

    def units(self):
        """Rows, each a list of Unit."""
        raise NotImplementedError

    def devices(self):
        """Schematic devices, dummies included."""
        raise NotImplementedError

    def bus_order(self, row):
        raise NotImplementedError

    def gate_order(self, row):
        raise NotImplementedError

    def trunk_sides(self):
        """Net to the sides ('left', 'right') that carry its Metal3 trunk."""
        raise NotImplementedError

    def port_nets(self):
        raise NotImplementedError

    # --------------------------------------------------------------------------
    # Shared
    # --------------------------------------------------------------------------

    @property
    def ring_net(self):
        return "VSS" if self.kind == "nmos" else "VDD"

    @property
    def ports(self):
        return tuple(self.port_nets()) + (self.ring_net,)

    def dummy_devices(self, rows):
        dummy_l = self.rows_of_fingers()[0][0][0].l
        return [Device("dummy", SOURCE, self.ring_net, SOURCE, self.finger, dummy_l, 1,
                       2 * rows * self.dummies)]

    def rows_of_fingers(self):
        """Each row as (fingers, column nets), dummies at both ends."""
        rows = []
        for units in self.units():
            fingers, columns = [], [SOURCE]
            first, last = units[0].fingers[0].l, units[-1].fingers[-1].l
            for _ in range(self.dummies):
                fingers.append(Finger(self.ring_net, first, True))
                columns.append(SOURCE)
            for unit in units:
                fingers.extend(unit.fingers)
                columns.extend(unit.inner)
                columns.append(SOURCE)
            for _ in range(self.dummies):
                fingers.append(Finger(self.ring_net, last, True))
                columns.append(SOURCE)
            rows.append((fingers, columns))
        return rows

    # --------------------------------------------------------------------------
    # Schematic
    # --------------------------------------------------------------------------

    def module(self, name=None):
        import hdl21 as h
        from hdl21.prefix import µ
        import ihp_hdl21

        key = next(k for k in ihp_hdl21.xtors if k[0] == {"nmos": "LV_NMOS", "pmos": "LV_PMOS"}[self.kind])
        module = h.Module(name=name or self.cell_name)
        nets = {}
        for net in self.ports:
            nets[net] = module.add(h.Inout(name=net))
        devices = self.devices()
        for device in devices:
            for net in (device.d, device.g, device.s):
                if net not in nets:
                    nets[net] = module.add(h.Signal(name=net))
        bulk = nets[self.ring_net]
        for device in devices:
            params = ihp_hdl21.IhpMosParams(w=round(device.w, 3) * µ, l=round(device.l, 3) * µ,
                                            ng=device.ng, m=device.m)
            instance = ihp_hdl21.xtors[key](params)(d=nets[device.d], g=nets[device.g],
                                                   s=nets[device.s], b=bulk)
            module.add(instance, name=device.name)
        return module

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def plan(self):
        """Positions of every finger, bus, trunk and the ring, in um, before anything is drawn."""
        rows = []
        buses = {}
        width = 0.0
        y = 0.0
        every = self.rows_of_fingers()
        # Every row gets the deepest channels of any row, so the rows lie at
        # one pitch and a placement that is symmetric by slot stays symmetric
        # in um.
        bus_depth = channel_depth(BUS_START, max(len(self.bus_order(index)) for index in range(len(every))))
        gate_count = max(len(self.gate_order(index)) for index in range(len(every)))
        for index, (fingers, columns) in enumerate(every):
            bus_nets = self.bus_order(index)
            gate_nets = self.gate_order(index)
            missing = sorted(set(columns) - set(bus_nets))
            if missing:
                raise ValueError(f"column nets {', '.join(missing)} have no bus in row {index}")
            base_y = y + bus_depth
            top_of_row = base_y + self.finger

            xs = [0.0]
            for finger in fingers:
                xs.append(round(xs[-1] + COLUMN_GAP + finger.l, 6))
            width = max(width, xs[-1] + COLUMN)

            # a net named twice in a channel has a second bus, which its
            # trunk joins; columns and gates drop their vias on the first
            bus_y = {}
            for order, net in enumerate(bus_nets):
                high = base_y - BUS_START - order * WIRE_PITCH
                bus_y.setdefault(net, (high - WIRE, high))
                buses.setdefault(net, []).append((high - WIRE, high))
            gate_y = {}
            for order, net in enumerate(gate_nets):
                low = top_of_row + GATE_START + order * WIRE_PITCH
                gate_y.setdefault(net, (low, low + WIRE))
                buses.setdefault(net, []).append((low, low + WIRE))
            channel_top = top_of_row + channel_depth(GATE_START, gate_count)
            rows.append(RowPlan(fingers, columns, xs, base_y, y, bus_y, gate_y, channel_top))
            y = channel_top + ROW_GAP

        sides = self.trunk_sides()
        trunks = {}
        for side in ("left", "right"):
            nets = [net for net in sides if side in sides[net] and net in buses]
            for order, net in enumerate(nets):
                offset = TRUNK_GAP + order * WIRE_PITCH
                trunks.setdefault(net, []).append(-offset - WIRE if side == "left" else width + offset)
        missing = sorted(net for net in buses if net not in trunks)
        if missing:
            raise ValueError(f"nets without a trunk: {', '.join(missing)}")
        left_edge = min(min(xs) for xs in trunks.values())
        right_edge = max(max(xs) for xs in trunks.values()) + WIRE
        top = y - ROW_GAP
        inner = (snap(left_edge - RING_GAP, -1), snap(-RING_GAP, -1),
                 snap(right_edge + RING_GAP, 1), snap(top + RING_GAP, 1))
        return Plan(rows, buses, trunks, width, left_edge, right_edge, inner)

    def latchup_distance(self):
        """Farthest distance in um from any finger's diffusion to the ring."""
        plan = self.plan()
        x0, y0, x1, y1 = plan.inner

        def reach(low, high, start, stop):
            # the point of [start, stop] nearest the middle of [low, high]
            point = min(max((low + high) / 2, start), stop)
            return min(point - low, high - point)

        across = reach(x0, x1, 0.0, plan.width)
        return max(min(across, reach(y0, y1, row.base_y, row.base_y + self.finger)) for row in plan.rows)

    def check_size(self):
        """Refuse an array whose diffusion lies farther from the ring than the latch-up rules allow."""
        distance = self.latchup_distance()
        if to_dbu(distance) > to_dbu(LATCHUP):
            x0, y0, x1, y1 = self.plan().inner
            raise ValueError(
                f"the array would be {x1 - x0:.2f} um by {y1 - y0:.2f} um inside its ring, which leaves "
                f"diffusion {distance:.3f} um from the ring; LU.a and LU.b allow {LATCHUP:g} um, so "
                f"{self.size_parameters} must give a narrower or lower array")

    def draw(self, layout, cell):
        pdk.pcell_library()
        shapes = {name: cell.shapes(pdk.layer(layout, name)) for name in
                  ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "pSD", "NWell")}
        plan = self.plan()
        variants = {}
        dummy_pads = []
        f = self.finger
        half = pdk.RULES["cont_size"] / 2

        for row in plan.rows:
            # fingers from the kit's PCell
            for x, finger in zip(row.xs, row.fingers):
                if finger.l not in variants:
                    params = {"w": f"{f:.3f}u", "l": f"{finger.l:.3f}u", "ng": "1", "m": "1"}
                    variants[finger.l] = layout.create_cell(self.kind, "SG13_dev", params)
                    if variants[finger.l] is None:
                        raise pdk.PdkError(f"SG13_dev did not give a {self.kind} cell")
                cell.insert(db.CellInstArray(variants[finger.l].cell_index(),
                                             db.Trans(to_dbu(x), to_dbu(row.base_y))))

            # source and drain columns down to their buses
            for x, net in zip(row.xs, row.columns):
                middle = x + COLUMN_MID
                box(shapes["Metal1"], middle - STRIP / 2, row.bottom, middle + STRIP / 2, row.base_y + 0.1)
                y0, y1 = row.bus_y[net]
                square(shapes["Via1"], middle, (y0 + y1) / 2, VIA)

            # gate groups: bar, contact and pad up to the gate buses
            top_of_row = row.base_y + f
            contact_low = top_of_row + CONT_LOW
            for group in gate_groups(row.fingers, row.columns):
                left = row.xs[group[0]] + POLY_OFFSET
                right = row.xs[group[-1]] + POLY_OFFSET + row.fingers[group[-1]].l
                middle = (left + right) / 2
                if right - left < BAR_MIN:
                    left, right = middle - BAR_MIN / 2, middle + BAR_MIN / 2
                box(shapes["GatPoly"], left, top_of_row + BAR_LOW, right, top_of_row + BAR_HIGH)
                box(shapes["Cont"], middle - half, contact_low, middle + half, contact_low + 2 * half)
                first = row.fingers[group[0]]
                if first.dummy:
                    side = "left" if group[0] == 0 else "right"
                    dummy_pads.append((middle - PAD / 2, middle + PAD / 2, contact_low, contact_low + STRAP, side))
                    continue
                box(shapes["Metal1"], middle - PAD / 2, contact_low, middle + PAD / 2, row.channel_top)
                y0, y1 = row.gate_y[first.gate]
                square(shapes["Via1"], middle, (y0 + y1) / 2, VIA)

            # PMOS gate bars stay inside pSD
            if self.kind == "pmos":
                box(shapes["pSD"], -0.18, top_of_row, row.xs[-1] + COLUMN + 0.18, top_of_row + PSD_OVER)

        # Metal2 buses across the array, Metal3 trunks at the sides
        for net, spans in plan.buses.items():
            for y0, y1 in spans:
                box(shapes["Metal2"], plan.left_edge, y0, plan.right_edge, y1)
            low, high = trunk_span(spans)
            for x0 in plan.trunks[net]:
                box(shapes["Metal3"], x0, low, x0 + WIRE, high)
                for y0, y1 in spans:
                    square(shapes["Via2"], x0 + WIRE / 2, (y0 + y1) / 2, VIA)

        # ring
        ring = (GuardRingP if self.kind == "nmos" else GuardRingN)(
            plan.inner, width=RING_WIDTH, pitch=RING_PITCH, net=self.ring_net)
        ring.draw(layout, cell)
        ring.draw_riser(layout, cell)

        # dummy gates strapped out to the ring
        for x0, x1, y0, y1, side in dummy_pads:
            if side == "left":
                box(shapes["Metal1"], plan.inner[0] - RING_WIDTH / 2, y0, x1, y1)
            else:
                box(shapes["Metal1"], x0, y0, plan.inner[2] + RING_WIDTH / 2, y1)

        # one well over the array and the ring
        if self.kind == "pmos":
            grow = pdk.RULES["nwell_enc_ntap"]
            x0, y0, x1, y1 = ring.tie_box()
            box(shapes["NWell"], x0 - grow, y0 - grow, x1 + grow, y1 + grow)

        # port labels on the trunks
        for net in self.port_nets():
            low, high = trunk_span(plan.buses[net])
            base.label(layout, cell, net, plan.trunks[net][0] + WIRE / 2, (low + high) / 2, metal="Metal3")
        return cell


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def channel_depth(start, buses):
    return start + buses * WIRE_PITCH - (WIRE_PITCH - WIRE)


def row_pitch(finger, buses, gates):
    """Distance in um from one row to the next with the given channels."""
    return channel_depth(BUS_START, buses) + finger + channel_depth(GATE_START, gates) + ROW_GAP


def box(shapes, x0, y0, x1, y1):
    shapes.insert(db.Box(to_dbu(x0), to_dbu(y0), to_dbu(x1), to_dbu(y1)))


def square(shapes, x, y, size):
    box(shapes, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def trunk_span(spans):
    """Lowest and highest bus of a net, stretched to the Metal3 minimum area (M3.d)."""
    low = min(y0 for y0, _ in spans)
    high = max(y1 for _, y1 in spans)
    if high - low < TRUNK_MIN:
        middle = (low + high) / 2
        low, high = middle - TRUNK_MIN / 2, middle + TRUNK_MIN / 2
    return low, high


def gate_groups(fingers, columns):
    """Fingers joined by one gate bar: pairs around a drain first, then across a source, then alone."""
    used = set()
    groups = []
    active = [index for index, finger in enumerate(fingers) if not finger.dummy]

    def join(column_test):
        for column in range(1, len(fingers)):
            left, right = column - 1, column
            if left in used or right in used or not column_test(columns[column]):
                continue
            if fingers[left].dummy or fingers[right].dummy:
                continue
            if fingers[left].gate == fingers[right].gate:
                groups.append((left, right))
                used.update((left, right))

    join(lambda net: net != SOURCE)
    join(lambda net: net == SOURCE)
    groups.extend((index,) for index in active if index not in used)

    dummies = [index for index, finger in enumerate(fingers) if finger.dummy]
    left = tuple(index for index in dummies if index < active[0])
    right = tuple(index for index in dummies if index > active[-1])
    groups.extend(group for group in (left, right) if group)
    return sorted(groups)
