# ==============================================================================
# cascode.py    matched pair of cascoded devices on shared diffusion
# ==============================================================================

from . import array
from .array import SOURCE, Device, Finger, Unit

FINGER_MIN = 0.3
GRID = 0.01
FINGERS_MAX = 32


class CascodeStack(array.MatchedArray):
    """Halves A and B, each a main device under its cascode on one strip of diffusion, mirrored."""

    cell_name = "cascode_stack"
    size_parameters = "finger, l_main, l_cascode or fingers"

    def __init__(self, kind="nmos", finger=1.0, l_main=1.0, l_cascode=0.5, fingers=2, dummies=1):
        self.kind = array.kind_name(kind)
        self.finger = array.finger_width("finger", finger, FINGER_MIN, GRID)
        self.l_main = array.length("l_main", l_main)
        self.l_cascode = array.length("l_cascode", l_cascode)
        self.fingers = array.even("fingers", fingers, 2, FINGERS_MAX)
        self.dummies = array.whole("dummies", dummies, 1, array.DUMMIES_MAX)
        self.check_size()

    # --------------------------------------------------------------------------
    # Pattern
    # --------------------------------------------------------------------------

    def pattern(self):
        """Units of half A, then the same count of half B, so B is A's mirror image."""
        count = self.fingers // 2
        return [["A"] * count + ["B"] * count]

    def units(self):
        rows = []
        for labels in self.pattern():
            row = []
            for label in labels:
                main = Finger("G", self.l_main, branch=f"main {label}")
                cascode = Finger("GC", self.l_cascode, branch=f"cascode {label}")
                inner = (f"X{label}", f"D{label}", f"X{label}")
                row.append(Unit((main, cascode, cascode, main), inner))
            rows.append(row)
        return rows

    def devices(self):
        units = self.fingers // 2
        w = 2 * self.finger
        return [
            Device("main_a",    "XA", "G",  SOURCE, w, self.l_main,    2, units),
            Device("cascode_a", "DA", "GC", "XA",   w, self.l_cascode, 2, units),
            Device("main_b",    "XB", "G",  SOURCE, w, self.l_main,    2, units),
            Device("cascode_b", "DB", "GC", "XB",   w, self.l_cascode, 2, units),
        ] + self.dummy_devices(1)

    # --------------------------------------------------------------------------
    # Wiring
    # --------------------------------------------------------------------------

    def bus_order(self, row):
        return [SOURCE, "XA", "DA", "DB", "XB", SOURCE]

    def gate_order(self, row):
        return ["G", "GC"]

    def trunk_sides(self):
        return {"XA": ("left",), "DA": ("left",), "XB": ("right",), "DB": ("right",),
                SOURCE: ("left", "right"), "G": ("left", "right"), "GC": ("left", "right")}

    def port_nets(self):
        return ("DA", "DB", "G", "GC", SOURCE)
