# ==============================================================================
# diff_pair.py    common-centroid differential pair
# ==============================================================================

from . import array
from .array import SOURCE, Device, Finger, Unit

# two units a side are the least that can share a centroid
FINGERS_MIN = 4
FINGERS_MAX = 64
# An input-pair finger must still be a legal finger when halved, so that the
# input_w_halved fault draws a real device rather than one without contacts.
INPUT_FINGER_MIN = 0.6
INPUT_GRID = 0.02
FINGER_MIN = 0.3
GRID = 0.01


class DiffPair(array.MatchedArray):
    """Two matched devices A and B on one source, ABBA in each row, odd rows exchanged.

    With cascode_l set, each unit is a main device under its cascode on one
    strip of diffusion (S m X c D c X m S), the cascodes on a common gate GC.
    """

    cell_name = "diff_pair"
    size_parameters = "finger, l, fingers or rows"

    def __init__(self, kind="nmos", finger=1.0, l=0.5, fingers=4, rows=1, dummies=1, input_pair=True,
                 cascode_l=None):
        self.kind = array.kind_name(kind)
        self.cascode_l = None if cascode_l is None else array.length("cascode_l", cascode_l)
        self.input_pair = array.flag("input_pair", input_pair)
        if self.input_pair:
            self.finger = array.finger_width("finger", finger, INPUT_FINGER_MIN, INPUT_GRID)
        else:
            self.finger = array.finger_width("finger", finger, FINGER_MIN, GRID)
        self.l = array.length("l", l)
        self.fingers = array.even("fingers", fingers, FINGERS_MIN, FINGERS_MAX)
        self.rows = array.whole("rows", rows, 1, array.ROWS_MAX)
        self.dummies = array.whole("dummies", dummies, 1, array.DUMMIES_MAX)
        units = self.fingers // 2
        if units % self.rows:
            raise ValueError(f"fingers = {self.fingers} gives {units} units of two fingers a side, which "
                             f"rows = {self.rows} does not divide; fingers must be a multiple of 2 x rows")
        if self.rows % 2 and (units // self.rows) % 2:
            raise ValueError(f"fingers = {self.fingers} on rows = {self.rows} leaves an odd number of units "
                             "a side in a row, which has no common centroid; use an even row count or a "
                             "multiple of 4 x rows fingers")
        self.check_size()

    # --------------------------------------------------------------------------
    # Pattern
    # --------------------------------------------------------------------------

    def pattern(self):
        """Unit labels of each row: ABBA repeated, A and B exchanged in odd rows."""
        count = self.fingers // self.rows
        base_row = ["ABBA"[index % 4] for index in range(count)]
        rows = []
        for index in range(self.rows):
            row = base_row if index % 2 == 0 else ["B" if label == "A" else "A" for label in base_row]
            rows.append(row)
        return rows

    def units(self):
        rows = []
        for labels in self.pattern():
            row = []
            for label in labels:
                main = Finger(f"G{label}", self.l, branch=label)
                if self.cascode_l is None:
                    row.append(Unit((main, main), (f"D{label}",)))
                else:
                    cascode = Finger("GC", self.cascode_l, branch=f"cascode {label}")
                    row.append(Unit((main, cascode, cascode, main), (f"X{label}", f"D{label}", f"X{label}")))
            rows.append(row)
        return rows

    def devices(self):
        units = self.fingers // 2
        w = 2 * self.finger
        if self.cascode_l is None:
            return [
                Device("a", "DA", "GA", SOURCE, w, self.l, 2, units),
                Device("b", "DB", "GB", SOURCE, w, self.l, 2, units),
            ] + self.dummy_devices(self.rows)
        return [
            Device("a",         "XA", "GA", SOURCE, w, self.l,         2, units),
            Device("cascode_a", "DA", "GC", "XA",   w, self.cascode_l, 2, units),
            Device("b",         "XB", "GB", SOURCE, w, self.l,         2, units),
            Device("cascode_b", "DB", "GC", "XB",   w, self.cascode_l, 2, units),
        ] + self.dummy_devices(self.rows)

    # --------------------------------------------------------------------------
    # Wiring
    # --------------------------------------------------------------------------

    def bus_order(self, row):
        # Source buses close both ends of each channel, so that each drain has
        # the other drain on one side and a source bus on the other, and no
        # bus lies next to a bus of the row below. Without them one drain
        # coupled 9 times more to the opposite gate than the other did.
        drains = ["DA", "DB"] if row % 2 == 0 else ["DB", "DA"]
        if self.cascode_l is not None:
            drains = [drains[0].replace("D", "X")] + drains + [drains[1].replace("D", "X")]
        return [SOURCE] + drains + [SOURCE]

    def gate_order(self, row):
        gates = ["GA", "GB"] if row % 2 == 0 else ["GB", "GA"]
        if self.cascode_l is not None:
            gates = [gates[0], "GC", gates[1]]
        return [SOURCE] + gates + [SOURCE]

    def trunk_sides(self):
        sides = {"DA": ("left",), "GA": ("left",), "DB": ("right",), "GB": ("right",),
                 SOURCE: ("left", "right")}
        if self.cascode_l is not None:
            sides.update({"XA": ("left",), "XB": ("right",), "GC": ("left", "right")})
        return sides

    def port_nets(self):
        return ("DA", "DB", "GA", "GB", SOURCE) + (() if self.cascode_l is None else ("GC",))
