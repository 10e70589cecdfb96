# ==============================================================================
# mos_resistor.py    matched pair of MOS resistor chains
# ==============================================================================

from . import array
from .array import SOURCE, Device, Finger, Unit

GATE       = "G"
FINGER_MIN = 0.3
GRID       = 0.01
SERIES_MAX = 8
UNITS_MAX  = 8


class MosResistor(array.MatchedArray):
    """Halves A and B, each a chain of series fingers from S to its drain on gate G, mirrored.

    A unit holds two chains that meet at the drain column (S f X1 ... f D ...
    X1 f S), and the same internal net of every chain of a half is one net.
    """

    cell_name = "mos_resistor"
    size_parameters = "finger, l, series or units"

    def __init__(self, kind="nmos", finger=0.5, l=2.0, series=4, units=1, dummies=1):
        self.kind = array.kind_name(kind)
        self.finger = array.finger_width("finger", finger, FINGER_MIN, GRID)
        self.l = array.length("l", l)
        self.series = array.whole("series", series, 1, SERIES_MAX)
        # units() is the engine's hook for the rows, so the count is kept as unit_count
        self.unit_count = array.whole("units", units, 1, UNITS_MAX)
        self.dummies = array.whole("dummies", dummies, 1, array.DUMMIES_MAX)
        self.check_size()

    # --------------------------------------------------------------------------
    # Chain nets
    # --------------------------------------------------------------------------

    def chain(self, label):
        """Column nets of one chain from the source to the drain, both ends included."""
        return [SOURCE] + [f"X{label}{index}" for index in range(1, self.series)] + [f"D{label}"]

    def internal(self, label):
        return self.chain(label)[1:-1]

    # --------------------------------------------------------------------------
    # Pattern
    # --------------------------------------------------------------------------

    def pattern(self):
        """Units of half A, then the same count of half B, so B is A's mirror image."""
        return [["A"] * self.unit_count + ["B"] * self.unit_count]

    def units(self):
        rows = []
        for labels in self.pattern():
            row = []
            for label in labels:
                finger = Finger(GATE, self.l, branch=f"resistor {label}")
                nets = self.chain(label)[1:]
                row.append(Unit((finger,) * (2 * self.series), tuple(nets + nets[-2::-1])))
            rows.append(row)
        return rows

    def devices(self):
        # The two fingers of one position lie in different chains and share no
        # diffusion, so each is netlisted as its own single-finger device.
        found = []
        for label in ("A", "B"):
            nets = self.chain(label)
            for index in range(1, self.series + 1):
                found.append(Device(f"{label.lower()}{index}", nets[index], GATE, nets[index - 1],
                                    self.finger, self.l, 1, 2 * self.unit_count))
        return found + self.dummy_devices(1)

    # --------------------------------------------------------------------------
    # Wiring
    # --------------------------------------------------------------------------

    def bus_order(self, row):
        return [SOURCE, *self.internal("A"), "DA", "DB", *reversed(self.internal("B")), SOURCE]

    def gate_order(self, row):
        return [GATE]

    def trunk_sides(self):
        sides = {}
        for left, right in zip(self.internal("A"), self.internal("B")):
            sides[left] = ("left",)
            sides[right] = ("right",)
        sides.update({"DA": ("left",), "DB": ("right",), SOURCE: ("left", "right"), GATE: ("left", "right")})
        return sides

    def port_nets(self):
        return ("DA", "DB", GATE, SOURCE)
