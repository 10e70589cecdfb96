# ==============================================================================
# sizing.py    device sizes of the capacitive sensing amplifier
# ==============================================================================

# Sensing-node pseudo-resistor, sized at ff_hot for noise and by area for its
# threshold mismatch, which reaches the input gates (doc/design-notes.md, section 2)
SENSE_PSEUDO_RES = {"w": 0.3, "l": 20.0}

# ------------------------------------------------------------------------------
# Stage-1 bias
# ------------------------------------------------------------------------------

# IBIAS gives 10 uA to a replica of the input half-circuit: eight input
# fingers over five tail units, so the tail mirror is referenced at the tail's
# own drain voltage. A follower from IBIAS drives VBN. The replica's gate is
# the replica sensing node, which the servo holds at VTGT. The loop through
# the follower has poles at VBN and IBIAS near 1 MHz, so a MOS capacitor of
# about 3 pF on IBIAS makes that node dominant.
#
# Each entry is one drawn cell, as the keyword arguments of its primitive.
# A bank is a Mirror with diode=False, whose devices share the gate G.
#
# A cell draws each device as units of two fingers. Fingers under about
# 0.5 um lower the VGS by 11 to 13 mV at ff_hot with 1.08 V, so the level
# replicas carry 1 uA on 0.74 um fingers, the input device's density on a
# finger that tracks it, and the servo pair's 0.46 um fingers get a 2 um
# channel, which raises their VGS and the room of the servo's input there.
TAIL_UNIT = {"kind": "nmos", "finger": 2.4, "l": 2.0, "unit_fingers": 2}

STAGE1_BIAS = {
    "tail_mirror":       ("Mirror", dict(TAIL_UNIT, ratios=[5, 25, 1, 1], rows=3,
                                         names=["NR", "TAIL", "SERVO_TAIL", "CTAIL"])),
    "bias_sinks":        ("CascodeStack", {"kind": "nmos", "finger": 2.4, "l_main": 2.0, "l_cascode": 1.0,
                                           "fingers": 2}),
    "tune_tail":         ("Mirror", dict(TAIL_UNIT, ratios=[], reference_units=2, diode=False)),
    "reference_input":   ("Mirror", {"kind": "nmos", "finger": 1.84, "l": 0.5, "unit_fingers": 2, "ratios": [],
                                     "reference_units": 4, "diode": False}),
    "follower":          ("Mirror", {"kind": "nmos", "finger": 0.3, "l": 4.0, "unit_fingers": 2, "ratios": [],
                                     "diode": False}),
    "reference_cap":     ("Mirror", {"kind": "nmos", "finger": 10.0, "l": 10.0, "unit_fingers": 2, "ratios": [],
                                     "reference_units": 2, "rows": 2, "diode": False}),
    "level_sinks":       ("Mirror", {"kind": "nmos", "finger": 1.2, "l": 2.0, "unit_fingers": 2, "ratios": [1],
                                     "diode": False}),
    "target_replica":    ("Mirror", {"kind": "nmos", "finger": 0.74, "l": 0.5, "unit_fingers": 2, "ratios": []}),
    "cascode_replica":   ("Mirror", {"kind": "nmos", "finger": 0.74, "l": 0.5, "unit_fingers": 2, "ratios": []}),
    "servo_pair":        ("DiffPair", {"kind": "nmos", "finger": 0.46, "l": 2.0, "fingers": 4,
                                       "input_pair": False}),
    "servo_load":        ("Mirror", {"kind": "pmos", "finger": 2.0, "l": 1.0, "unit_fingers": 2, "ratios": [1]}),
    "level_sources":     ("Mirror", {"kind": "pmos", "finger": 1.0, "l": 2.0, "unit_fingers": 2, "ratios": [1, 2],
                                     "reference_units": 2, "diode": False}),
    "replica_diode":     ("Mirror", {"kind": "pmos", "finger": 2.03, "l": 0.5, "unit_fingers": 2, "ratios": [],
                                     "reference_units": 2}),
    "divider_diode":     ("Mirror", {"kind": "pmos", "finger": 2.54, "l": 0.5, "unit_fingers": 2, "ratios": [],
                                     "reference_units": 2}),
    "cm_sense_p":        ("Mirror", {"kind": "nmos", "finger": 0.5, "l": 10.0, "unit_fingers": 2, "ratios": [],
                                     "diode": False}),
    "cm_sense_n":        ("Mirror", {"kind": "nmos", "finger": 0.5, "l": 10.0, "unit_fingers": 2, "ratios": [],
                                     "diode": False}),
    "cm_reference":      ("Mirror", {"kind": "nmos", "finger": 0.5, "l": 10.0, "unit_fingers": 2, "ratios": [],
                                     "reference_units": 2, "rows": 2, "diode": False}),
    "cm_load":           ("Mirror", {"kind": "pmos", "finger": 4.0, "l": 1.0, "unit_fingers": 2, "ratios": [1],
                                     "reference_units": 2}),
    "tune_pair":         ("DiffPair", {"kind": "nmos", "finger": 1.0, "l": 0.5, "fingers": 4}),
}

# Level divider, rppd segments of one size from the load-diode replica, as
# runs of whole segments from the top. Its taps set the cascode sources near
# two thirds and the tail near a third of the output level, so the
# resistors' spread cancels. The top run is one segment longer to give the
# cascode the larger share at ss_hot.
STAGE1_DIVIDER = {"w": 0.5, "length": 15.6, "runs": (12, 11, 11), "dummies": 1}

# Replica sensing node: 0.6 of the gate area of one input device (eight
# replica fingers and the servo's input), so 0.6 of the cell width.
REPLICA_PSEUDO_RES = {"w": 0.18, "l": 20.0}

# ------------------------------------------------------------------------------
# Stage-1 core, chosen by gm/ID (doc/design-notes.md, section 5)
# ------------------------------------------------------------------------------

STAGE1_BRANCH_CURRENT = 25e-6
STAGE1_DIODE_CURRENT  = 2e-6

# (gm/ID 1/V, L um, fingers per side, VDS V or None where it follows the diode)
STAGE1_CORE = {
    "input":   (23.0, 0.5,  20, 0.3),
    "cascode": (23.0, 0.5,  20, 0.3),
    "diode":   (22.0, 0.5,  4,  None),
    "source":  (16.0, 2.0,  20, None),
}


def stage1_choice():
    from ... import gmid

    parts = {name: gmid.DeviceChoice(*values) for name, values in STAGE1_CORE.items()}
    return gmid.Stage1Choice(STAGE1_BRANCH_CURRENT, STAGE1_DIODE_CURRENT, **parts)


def stage1_sizes():
    from ... import gmid

    return gmid.size_stage1(stage1_choice())


# ------------------------------------------------------------------------------
# Core cells
# ------------------------------------------------------------------------------

# Layout choices that the schematic sizes leave open
INPUT_PAIR_ROWS   = 2
LOAD_SOURCE_ROWS  = 4
CELL_DUMMIES      = 1


def input_pair():
    """Input pair with its cascodes, which share its diffusion and so take the input's finger."""
    sizes = stage1_sizes()
    device, cascode = sizes.input, sizes.cascode
    if cascode.fingers != device.fingers or abs(cascode.finger - device.finger) > 0.02:
        raise ValueError(f"the cascode ({cascode.fingers} x {cascode.finger} um) must be sized as the input "
                         f"({device.fingers} x {device.finger} um) to share its diffusion")
    return {"kind": device.kind, "finger": device.finger, "l": device.l, "fingers": device.fingers,
            "rows": INPUT_PAIR_ROWS, "dummies": CELL_DUMMIES, "cascode_l": cascode.l}


def load_diodes():
    device = stage1_sizes().diode
    return {"kind": device.kind, "finger": device.finger, "l": device.l, "fingers": device.fingers,
            "rows": 1, "dummies": CELL_DUMMIES, "input_pair": False}


def load_sources():
    device = stage1_sizes().source
    if device.fingers % 2:
        raise ValueError(f"the load source has {device.fingers} fingers a side, which no unit of two divides")
    return {"kind": device.kind, "finger": device.finger, "l": device.l, "unit_fingers": 2, "ratios": [1],
            "reference_units": device.fingers // 2, "rows": LOAD_SOURCE_ROWS, "diode": False}


def tail_mirror():
    return STAGE1_BIAS["tail_mirror"][1]


def bias_sinks():
    return STAGE1_BIAS["bias_sinks"][1]


# ------------------------------------------------------------------------------
# Stage 2 (doc/design-notes.md, section 14)
# ------------------------------------------------------------------------------

# Every cell of stage 2 and its bias, as the keyword arguments of its
# primitive. The constant-gm reference is a PMOS beta multiplier on rppd
# (K = 8) over an NMOS self-cascode mirror: a wide top device over a long
# weak bottom device on one gate holds both bottom drains at one level, so
# the two branches match where plain long devices were off by 1 to 4 percent.
# Its unit PMOS device (8 fingers of 5 um) feeds the input pair's tail
# (26 units) and the input level's branch (one unit).
REFERENCE_UNIT = {"kind": "pmos", "finger": 5.0, "l": 2.0, "unit_fingers": 8}

# Input resistors: each a chain of unit fingers in series from VT2 to its
# input, in weak inversion at VDS near zero, gated from a diode-connected
# replica of parallel units of the same finger with its source on VT2. The
# resistance is Vt times the replica's W/L over the chain's, divided by the
# replica current: 24 fingers over two parallel chains of six gives 72.
RESISTOR_UNIT   = {"kind": "nmos", "finger": 0.5, "l": 2.0}
INPUT2_RESISTOR = dict(RESISTOR_UNIT, series=6, units=1)

STAGE2 = {
    "input_pair2":       ("DiffPair", {"kind": "pmos", "finger": 2.5, "l": 0.5, "fingers": 16, "rows": 2}),
    "reference_sources": ("Mirror", dict(REFERENCE_UNIT, ratios=[26, 1], rows=4, names=["TAIL2", "LEVEL"])),
    "reference_pair":    ("Mirror", dict(REFERENCE_UNIT, ratios=[], reference_units=8, rows=2, diode=False)),
    "reference_top":     ("Mirror", {"kind": "nmos", "finger": 5.0, "l": 2.0, "unit_fingers": 4, "ratios": [],
                                     "diode": False}),
    "reference_bottom":  ("Mirror", {"kind": "nmos", "finger": 0.5, "l": 8.0, "unit_fingers": 2,
                                     "ratios": [1, 1], "diode": False, "names": ["X2", "SU"]}),
    "startup_pullup":    ("Mirror", {"kind": "pmos", "finger": 1.0, "l": 2.0, "unit_fingers": 2, "ratios": [],
                                     "diode": False}),
    "startup_switch":    ("Mirror", {"kind": "nmos", "finger": 0.5, "l": 1.0, "unit_fingers": 2, "ratios": [],
                                     "diode": False}),
    "fold_sinks":        ("Mirror", {"kind": "nmos", "finger": 2.4, "l": 2.0, "unit_fingers": 4,
                                     "reference_units": 10, "ratios": [1], "rows": 4, "diode": False}),
    "feedback_pair":     ("DiffPair", {"kind": "nmos", "finger": 1.8, "l": 2.0, "fingers": 4,
                                       "input_pair": False}),
    "cascode2":          ("Mirror", {"kind": "nmos", "finger": 1.84, "l": 0.5, "unit_fingers": 2,
                                     "reference_units": 8, "ratios": [], "diode": False}),
    "load_sources2":     ("Mirror", {"kind": "pmos", "finger": 4.0, "l": 2.0, "unit_fingers": 2,
                                     "reference_units": 4, "ratios": [1], "rows": 2, "diode": False}),
    "cm2_pair":          ("DiffPair", {"kind": "nmos", "finger": 0.5, "l": 4.0, "fingers": 4,
                                       "input_pair": False}),
    "cm2_tail":          ("Mirror", {"kind": "nmos", "finger": 2.4, "l": 2.0, "unit_fingers": 2, "ratios": [],
                                     "diode": False}),
    "cm2_load":          ("Mirror", {"kind": "pmos", "finger": 4.0, "l": 1.0, "unit_fingers": 2, "ratios": [1]}),
    "cm2_mirror":        ("Mirror", {"kind": "nmos", "finger": 1.0, "l": 2.0, "unit_fingers": 2, "ratios": [1]}),
    "output_replica":    ("Mirror", {"kind": "pmos", "finger": 2.0, "l": 2.0, "unit_fingers": 2, "ratios": []}),
    "output_sink":       ("Mirror", {"kind": "nmos", "finger": 1.2, "l": 2.0, "unit_fingers": 2, "ratios": [],
                                     "diode": False}),
    "level_replica2":    ("Mirror", {"kind": "pmos", "finger": 2.5, "l": 0.5, "unit_fingers": 2, "ratios": []}),
    "resistor_replica2": ("Mirror", dict(RESISTOR_UNIT, unit_fingers=8, ratios=[], reference_units=3)),
    "resistor_copies2":  ("Mirror", {"kind": "pmos", "finger": 1.0, "l": 2.0, "unit_fingers": 2, "ratios": [1],
                                     "diode": False, "names": ["RETURN"]}),
    "resistor_return2":  ("Mirror", {"kind": "nmos", "finger": 2.4, "l": 2.0, "unit_fingers": 2, "ratios": [1],
                                     "names": ["SINK"]}),
}

# rppd segments of the stage-1 divider's size: the load (two runs between
# the outputs, tapped at the midpoint), the reference's resistor and the
# room above the input level
STAGE2_SEGMENT    = {"w": 0.5, "length": 15.6, "dummies": 1}
LOAD_RUNS         = (10, 10)
REFERENCE_RUNS    = (6,)
ROOM_RUNS         = (19,)

# cap_cmim sides in um: the coupling capacitors and the load loop's
# compensation from its control node to the load's midpoint. An 18 um
# compensation left the loop 34.9 degrees at ff_cold, because the mirrors of
# its pair add poles near 20 MHz, so it has twice that area.
COUPLING_CAP = 20.0
CM2_CAP      = 26.0
