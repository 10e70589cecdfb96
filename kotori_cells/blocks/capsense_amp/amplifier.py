# ==============================================================================
# amplifier.py    top cell capsense_amp, placed and routed
# ==============================================================================

from typing import NamedTuple

import klayout.db as db

from ... import pdk
from ...primitives import base
from ...primitives.base import UM, to_dbu
from . import stage1

PORTS = ("VDD", "VSS", "INP", "INN", "CALP", "CALN", "VTUNE", "IBIAS", "OUTP", "OUTN")

# Nets that later stages drive, drawn as labelled pins until then
UNDRIVEN = ("OUTP", "OUTN")

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Two rows of cells face one routing channel. The signal path sits in the
# middle, the sensing-node cells beside the input pair, and the load beside it
# across the channel.
BOTTOM_ROW = ("follower", "reference_input", "tail_mirror", "bias_sinks", "level_sinks",
              "target_replica", "cascode_replica", "servo_pair", "pr_rep", "pr_p", "input_pair", "pr_n",
              "tune_pair", "tune_tail")
TOP_ROW = ("reference_cap", "level_divider", "level_sources", "servo_load", "replica_diode", "divider_diode", "cm_load",
           "cm_reference", "cm_sense_p", "load_sources", "load_diodes", "cm_sense_n")

# Tracks nearest each row, then the rest in the order that the stage names them
SUPPLY_TRACKS = {"VSS": "bottom", "VDD": "top"}

CELL_GAP      = 2.0     # ring to ring, clears NWell of any potential (NW.b1)
CHANNEL_GAP   = 1.0
TRACK         = 0.30
TRACK_PITCH   = 0.55
SUPPLY_TRACK  = 2.0
STUB          = 0.30
STUB_SPACE    = 0.25
VIA           = 0.19
TRACK_END     = 0.30
STEP          = 0.05


class Terminal(NamedTuple):
    instance: str
    net: str
    x: float
    low: float
    high: float


class Placed(NamedTuple):
    part: stage1.Part
    row: str
    x: float
    y: float
    box: tuple


class Amplifier(base.Primitive):
    """The capacitive sensing amplifier: stage 1 and its bias, from the library's primitives."""

    cell_name = "capsense_amp"
    ports = PORTS

    def __init__(self, found=None):
        self.parts = list(found or stage1.parts())
        names = [part.instance for part in self.parts]
        placed = list(BOTTOM_ROW) + list(TOP_ROW)
        if sorted(placed) != sorted(names):
            missing = sorted(set(names) - set(placed))
            extra = sorted(set(placed) - set(names))
            raise ValueError(f"the floorplan does not place every cell once (unplaced {missing}, unknown {extra})")
        # nets inside a cell (the cascode sources) get no track
        self.nets = []
        for part in self.parts:
            for port in part.primitive.ports:
                if part.nets[port] not in self.nets:
                    self.nets.append(part.nets[port])
        unused = [port for port in PORTS if port not in self.nets and port not in UNDRIVEN]
        if unused:
            raise ValueError(f"ports {', '.join(unused)} reach no cell")

    # --------------------------------------------------------------------------
    # Schematic
    # --------------------------------------------------------------------------

    def module(self, name=None):
        import hdl21 as h

        top = h.Module(name=name or self.cell_name)
        nets = {net: top.add(h.Inout(name=net)) for net in self.ports}
        cells = {}
        for part in self.parts:
            for port in part.primitive.ports:
                net = part.nets[port]
                if net not in nets:
                    nets[net] = top.add(h.Signal(name=net))
            if part.cell not in cells:
                cells[part.cell] = part.primitive.module(part.cell)
            connections = {port: nets[part.nets[port]] for port in part.primitive.ports}
            top.add(cells[part.cell](**connections), name=part.instance)
        return top

    # --------------------------------------------------------------------------
    # Layout
    # --------------------------------------------------------------------------

    def draw(self, layout, cell):
        drawn = {}
        for part in self.parts:
            if part.cell not in drawn:
                child = layout.create_cell(part.cell)
                part.primitive.draw(layout, child)
                drawn[part.cell] = child
        pads = {name: metal3_pads(layout, child) for name, child in drawn.items()}
        for part in self.parts:
            missing = [port for port in part.primitive.ports if port not in pads[part.cell]]
            if missing:
                raise pdk.PdkError(f"cell {part.cell} has no Metal3 pad for {', '.join(missing)}")

        by_name = {part.instance: part for part in self.parts}
        bottom = [by_name[name] for name in BOTTOM_ROW]
        top = [by_name[name] for name in TOP_ROW]
        tracks, channel = self.tracks()

        # bottom row on y = 0, stubs up into the channel
        placed, stubs = [], []
        x = 0.0
        row_top = 0.0
        for part in bottom:
            box = bbox(drawn[part.cell])
            origin = (snap(x - box[0]), snap(-box[1]))
            placed.append(Placed(part, "bottom", *origin, box))
            x += box[2] - box[0] + CELL_GAP
            row_top = max(row_top, box[3] - box[1])
        channel_low = row_top + CHANNEL_GAP
        tracks = {net: (low + channel_low, high + channel_low) for net, (low, high) in tracks.items()}
        channel_low = snap(channel_low)
        channel_high = snap(channel_low + channel + CHANNEL_GAP)
        for item in placed:
            stubs.extend(self.terminals(item, pads[item.part.cell], tracks, up=True))

        # top row above the channel, each cell moved right until no stub of it
        # runs into a stub of the bottom row
        x = 0.0
        for part in top:
            box = bbox(drawn[part.cell])
            while True:
                item = Placed(part, "top", snap(x - box[0]), snap(channel_high - box[1]), box)
                own = self.terminals(item, pads[part.cell], tracks, up=False)
                if not any(clash(a, b) for a in own for b in stubs):
                    break
                x += STEP
            placed.append(item)
            stubs.extend(own)
            x += box[2] - box[0] + CELL_GAP

        # cells, stubs, tracks, vias
        shapes = {name: cell.shapes(pdk.layer(layout, name)) for name in ("Metal3", "Via3", "Metal4")}
        for item in placed:
            cell.insert(db.CellInstArray(drawn[item.part.cell].cell_index(),
                                         db.Trans(to_dbu(item.x), to_dbu(item.y))))
        reach = {}
        for stub in stubs:
            shapes["Metal3"].insert(um_box(stub.x - STUB / 2, stub.low, stub.x + STUB / 2, stub.high))
            low, high = tracks[stub.net]
            middle = (low + high) / 2
            shapes["Via3"].insert(um_box(stub.x - VIA / 2, middle - VIA / 2, stub.x + VIA / 2, middle + VIA / 2))
            reach.setdefault(stub.net, []).append(stub.x)
        for net, (low, high) in tracks.items():
            xs = reach.get(net) or [0.0]
            left, right = min(xs) - TRACK_END, max(xs) + TRACK_END
            if right - left < 2.0:
                right = left + 2.0
            shapes["Metal4"].insert(um_box(left, low, right, high))
            base.label(layout, cell, net, (left + right) / 2 if net not in reach else xs[0], (low + high) / 2,
                       metal="Metal4")
        return cell

    def tracks(self):
        """Net to its track's (low, high) from the channel's bottom, and the channel's height."""
        order = [net for net in SUPPLY_TRACKS if SUPPLY_TRACKS[net] == "bottom"]
        order += [net for net in self.nets if net not in SUPPLY_TRACKS]
        order += [net for net in UNDRIVEN if net not in order]
        order += [net for net in SUPPLY_TRACKS if SUPPLY_TRACKS[net] == "top"]
        tracks = {}
        y = 0.0
        for net in order:
            width = SUPPLY_TRACK if net in SUPPLY_TRACKS else TRACK
            tracks[net] = (round(y, 3), round(y + width, 3))
            y += width + TRACK_PITCH - TRACK
        return tracks, y - (TRACK_PITCH - TRACK)

    def terminals(self, item, cell_pads, tracks, up):
        """One stub for each port of a placed cell, from its pad to its net's track."""
        found = []
        for port in item.part.primitive.ports:
            net = item.part.nets[port]
            x0, y0, x1, y1 = cell_pads[port][0]
            x = (x0 + x1) / 2 + item.x
            low, high = tracks[net]
            if up:
                found.append(Terminal(item.part.instance, net, x, y1 + item.y, high))
            else:
                found.append(Terminal(item.part.instance, net, x, low, y0 + item.y))
        return found


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def metal3_pads(layout, cell):
    """Port name to its Metal3 boxes in um, from the Metal3 labels of the cell itself, left to right."""
    metal = db.Region(cell.shapes(pdk.layer(layout, "Metal3"))).merged()
    pads = {}
    for shape in cell.shapes(pdk.layer(layout, "Metal3.text")).each():
        text = shape.text
        point = db.Point(text.x, text.y)
        under = [polygon.bbox() for polygon in metal.each() if polygon.bbox().contains(point)]
        if len(under) != 1:
            raise pdk.PdkError(f"label {text.string} of {cell.name} lies on {len(under)} Metal3 shapes")
        box = under[0]
        pads.setdefault(text.string, []).append((box.left / UM, box.bottom / UM, box.right / UM, box.top / UM))
    return {net: sorted(boxes) for net, boxes in pads.items()}


def bbox(cell):
    box = cell.bbox()
    return (box.left / UM, box.bottom / UM, box.right / UM, box.top / UM)


def clash(first, second):
    """Two stubs of different nets that would touch or come within spacing."""
    if first.net == second.net:
        return False
    apart = abs(first.x - second.x) >= STUB + STUB_SPACE
    return not apart and first.low < second.high + STUB_SPACE and second.low < first.high + STUB_SPACE


def snap(value):
    """Up onto the drawing grid, so that a placed cell keeps its shapes on the grid."""
    step = to_dbu(pdk.GRID)
    return -(-to_dbu(value) // step) * step / UM


def um_box(x0, y0, x1, y1):
    return db.Box(to_dbu(x0), to_dbu(y0), to_dbu(x1), to_dbu(y1))
