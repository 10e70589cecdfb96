# ==============================================================================
# mirror.py    current mirror interdigitated from unit fingers
# ==============================================================================

from . import array, base
from .array import SOURCE, Device, Finger, Unit

REFERENCE = "REF"
GATE = "G"
FINGER_MIN = 0.3
GRID = 0.01
UNIT_FINGERS_MAX = 8
OUTPUTS_MAX = 8
RATIO_MAX = 64
REFERENCE_UNITS_MAX = 16


class Mirror(array.MatchedArray):
    """A diode-connected reference and outputs of whole unit counts, spread over the rows.

    With diode=False the reference is not diode-connected and the common gate
    is a port G of its own, so the same array holds a bank of sources on one
    gate, or a single device when there are no outputs.
    """

    cell_name = "mirror"
    size_parameters = "finger, l, unit_fingers, ratios, reference_units or rows"

    def __init__(self, kind="nmos", finger=1.0, l=1.0, unit_fingers=2, ratios=(1,), dummies=1, rows=1,
                 reference_units=1, names=None, diode=True):
        self.kind = array.kind_name(kind)
        self.finger = array.finger_width("finger", finger, FINGER_MIN, GRID)
        self.l = array.length("l", l)
        self.unit_fingers = array.even("unit_fingers", unit_fingers, 2, UNIT_FINGERS_MAX)
        self.dummies = array.whole("dummies", dummies, 1, array.DUMMIES_MAX)
        self.rows = array.whole("rows", rows, 1, array.ROWS_MAX)
        self.reference_units = array.whole("reference_units", reference_units, 1, REFERENCE_UNITS_MAX)
        self.diode = array.flag("diode", diode)

        if not isinstance(ratios, (list, tuple)) or not 0 <= len(ratios) <= OUTPUTS_MAX:
            raise ValueError(f"ratios = {ratios!r} must be a list of 0 to {OUTPUTS_MAX} whole numbers")
        self.ratios = tuple(array.whole(f"ratios[{index}]", value, 1, RATIO_MAX)
                            for index, value in enumerate(ratios))

        if names is None:
            names = [f"OUT{index + 1}" for index in range(len(self.ratios))]
        if not isinstance(names, (list, tuple)) or len(names) != len(self.ratios):
            raise ValueError(f"names = {names!r} must give one net name for each of the {len(self.ratios)} ratios")
        reserved = {REFERENCE, GATE, SOURCE, "VSS", "VDD"}
        for index, name in enumerate(names):
            base.net_name(f"names[{index}]", name)
            if name.upper() in reserved:
                raise ValueError(f"names[{index}] = {name!r} is taken by a port of the mirror "
                                 f"({', '.join(sorted(reserved))})")
        if len({name.upper() for name in names}) != len(names):
            raise ValueError(f"names = {list(names)!r} must not repeat a name (SPICE ignores case)")
        self.names = tuple(names)

        total = sum(self.counts().values())
        if total % self.rows:
            raise ValueError(f"ratios = {list(self.ratios)} give {total} units, which rows = {self.rows} "
                             "does not divide")
        self.check_size()

    def counts(self):
        """Branch net to its unit count, the reference first."""
        counts = {REFERENCE: self.reference_units}
        for name, ratio in zip(self.names, self.ratios):
            counts[name] = ratio * self.reference_units
        return counts

    # --------------------------------------------------------------------------
    # Placement
    # --------------------------------------------------------------------------

    def placement(self):
        """Branch of each unit slot, rows by columns, spread about the centre."""
        counts = self.counts()
        columns = sum(counts.values()) // self.rows
        # the row pitch as if every branch had a bus in every row, which is
        # its largest value and near enough to rank the slots by distance
        across = self.unit_fingers * (array.COLUMN_GAP + self.l)
        up = array.row_pitch(self.finger, len(counts) + 1, 1)
        return spread(counts, self.rows, columns, across, up)

    def units(self):
        half = self.unit_fingers // 2
        rows = []
        for labels in self.placement():
            row = []
            for net in labels:
                fingers = tuple(Finger(self.gate, self.l, branch=net) for _ in range(self.unit_fingers))
                inner = tuple([net, SOURCE] * half)[:-1]
                row.append(Unit(fingers, inner))
            rows.append(row)
        return rows

    def devices(self):
        w = self.finger * self.unit_fingers
        found = [Device("ref", REFERENCE, self.gate, SOURCE, w, self.l, self.unit_fingers, self.reference_units)]
        for index, (name, count) in enumerate(list(self.counts().items())[1:]):
            found.append(Device(f"out{index + 1}", name, self.gate, SOURCE, w, self.l, self.unit_fingers, count))
        return found + self.dummy_devices(self.rows)

    # --------------------------------------------------------------------------
    # Wiring
    # --------------------------------------------------------------------------

    def bus_order(self, row):
        present = set(self.placement()[row])
        return [net for net in self.counts() if net in present] + [SOURCE]

    @property
    def gate(self):
        return REFERENCE if self.diode else GATE

    def gate_order(self, row):
        return [self.gate]

    def trunk_sides(self):
        sides = {REFERENCE: ("left",), SOURCE: ("left", "right"), GATE: ("right",)}
        for index, name in enumerate(self.names):
            sides[name] = ("right",) if index % 2 == 0 else ("left",)
        return sides

    def port_nets(self):
        return (REFERENCE,) + self.names + (SOURCE,) + (() if self.diode else (GATE,))


def spread(counts, rows, columns, across=1.0, up=1.0):
    """Unit slots of each branch, placed in pairs that are point-symmetric about the array's centre.

    Slots are taken in order of their distance from the centre, with a unit
    `across` and a row `up` apart.

    A branch with an odd count takes the centre slot where there is one, and
    two branches with odd counts share a pair otherwise. The remaining pairs
    go out from the centre, each to the branch with the largest share still
    to place, so every branch is spread from the middle to the edge.
    """
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    slots = sorted(((r, c) for r in range(rows) for c in range(columns)),
                   key=lambda slot: (((slot[0] - centre[0]) * up) ** 2 + ((slot[1] - centre[1]) * across) ** 2, slot))
    pairs, middle, seen = [], None, set()
    for slot in slots:
        if slot in seen:
            continue
        twin = (rows - 1 - slot[0], columns - 1 - slot[1])
        seen.update((slot, twin))
        if twin == slot:
            middle = slot
        else:
            pairs.append((slot, twin))

    grid = [[None] * columns for _ in range(rows)]
    left = dict(counts)
    order = list(counts)
    odd = sorted((net for net in order if left[net] % 2), key=lambda net: (left[net], order.index(net)))
    if middle is not None:
        net = odd.pop(0)
        grid[middle[0]][middle[1]] = net
        left[net] -= 1
    while odd:
        first, second = odd.pop(0), odd.pop(0)
        slot, twin = pairs.pop(0)
        grid[slot[0]][slot[1]] = first
        grid[twin[0]][twin[1]] = second
        left[first] -= 1
        left[second] -= 1
    for slot, twin in pairs:
        net = max(order, key=lambda name: (left[name] / counts[name], -order.index(name)))
        grid[slot[0]][slot[1]] = net
        grid[twin[0]][twin[1]] = net
        left[net] -= 2
    return grid
