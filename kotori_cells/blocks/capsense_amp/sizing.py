# ==============================================================================
# sizing.py    device sizes of the capacitive sensing amplifier
# ==============================================================================

# Sensing-node pseudo-resistor, sized at ff_hot for noise and by area for its
# threshold mismatch, which reaches the input gates (doc/design-notes.md, section 2)
SENSE_PSEUDO_RES = {"w": 0.3, "l": 20.0}

# ------------------------------------------------------------------------------
# Stage-1 bias, as (kind, finger um, l um, unit count)
# ------------------------------------------------------------------------------

# IBIAS gives 10 uA to a replica of the input half-circuit: eight input
# fingers over five tail units, so the tail mirror is referenced at the tail's
# own drain voltage. A follower from IBIAS drives VBN. The replica's gate is
# the replica sensing node, which the servo holds at VTGT. The loop through
# the follower has poles at VBN and IBIAS near 1 MHz, so a MOS capacitor of
# about 3 pF on IBIAS makes that node dominant.
STAGE1_BIAS = {
    "reference":         ("nmos", 4.8,  2.0,  5),
    "reference_input":   ("nmos", 1.84, 0.5,  8),
    "follower":          ("nmos", 0.5,  4.0,  1),
    "reference_cap":     ("nmos", 10.0, 10.0, 4),
    "sink":              ("nmos", 4.8,  2.0,  1),
    "sink_cascode":      ("nmos", 4.8,  1.0,  1),
    "tail":              ("nmos", 4.8,  2.0, 25),
    "pmos_unit":         ("pmos", 8.0,  2.0,  1),
    "divider_diode":     ("pmos", 2.03, 0.5,  5),
    "level_source":      ("pmos", 2.0,  2.0,  1),
    "level_sink":        ("nmos", 1.2,  2.0,  1),
    "input_replica":     ("nmos", 0.74, 0.5,  1),
    "cascode_replica":   ("nmos", 0.91, 0.5,  1),
    "servo_tail":        ("nmos", 4.8,  2.0,  1),
    "servo_input":       ("nmos", 0.92, 1.0,  2),
    "servo_load":        ("pmos", 4.0,  1.0,  1),
    "cm_tail":           ("nmos", 4.8,  2.0,  1),
    "cm_sense":          ("nmos", 1.0,  10.0, 1),
    "cm_reference":      ("nmos", 1.0,  10.0, 2),
    "cm_load":           ("pmos", 8.0,  1.0,  2),
    "tune":              ("nmos", 2.0,  0.5,  2),
    "tune_tail":         ("nmos", 4.8,  2.0,  2),
}

# Level divider, three rppd segments from the load-diode replica, as (w um,
# l um of the top, middle and bottom segment). Its taps set the tail near a
# third and the cascode sources near two thirds of the output level, so the
# resistors' spread cancels. The top segment is longer to give the cascode
# the larger share at ss_hot.
STAGE1_DIVIDER = (0.5, 187.5, 172.0, 171.5)

# Replica sensing node: half the gate area of one input device (eight
# replica fingers and the servo's two input fingers), so half the cell width.
REPLICA_PSEUDO_RES = {"w": 0.15, "l": 20.0}

# ------------------------------------------------------------------------------
# Stage-1 core, chosen by gm/ID (doc/design-notes.md, section 5)
# ------------------------------------------------------------------------------

STAGE1_BRANCH_CURRENT = 25e-6
STAGE1_DIODE_CURRENT  = 2e-6

# (gm/ID 1/V, L um, fingers per side, VDS V or None where it follows the diode)
STAGE1_CORE = {
    "input":   (23.0, 0.5,  20, 0.3),
    "cascode": (24.0, 0.5,  20, 0.3),
    "diode":   (22.0, 0.5,  4,  None),
    "source":  (16.0, 2.0,  18, None),
}


def stage1_choice():
    from ...design import gmid

    parts = {name: gmid.DeviceChoice(*values) for name, values in STAGE1_CORE.items()}
    return gmid.Stage1Choice(STAGE1_BRANCH_CURRENT, STAGE1_DIODE_CURRENT, **parts)


def stage1_sizes():
    from ...design import gmid

    return gmid.size_stage1(stage1_choice())


# ------------------------------------------------------------------------------
# Matched-device cells at the stage-1 sizes
# ------------------------------------------------------------------------------

# Layout choices that the schematic sizes leave open. A bias unit of 4.8 um
# is drawn as two 2.4 um fingers, so every unit starts and ends on its source.
INPUT_PAIR_ROWS    = 2
BIAS_UNIT_FINGERS  = 2
TAIL_MIRROR_ROWS   = 3
CELL_DUMMIES       = 1

# VBN branches of the tail mirror: the diode that the follower drives, then
# the outputs by their drain nets in the stage-1 schematic
TAIL_MIRROR_REFERENCE = "sink"
TAIL_MIRROR_OUTPUTS   = {"NR": "reference", "TAIL": "tail", "SERVO_TAIL": "servo_tail", "CTAIL": "cm_tail"}


def input_pair():
    device = stage1_sizes().input
    return {"kind": device.kind, "finger": device.finger, "l": device.l, "fingers": device.fingers,
            "rows": INPUT_PAIR_ROWS, "dummies": CELL_DUMMIES}


def load_diodes():
    device = stage1_sizes().diode
    return {"kind": device.kind, "finger": device.finger, "l": device.l, "fingers": device.fingers,
            "rows": 1, "dummies": CELL_DUMMIES, "input_pair": False}


def tail_mirror():
    kind, finger, l, units = STAGE1_BIAS[TAIL_MIRROR_REFERENCE]
    ratios = []
    for part in TAIL_MIRROR_OUTPUTS.values():
        other_kind, other_finger, other_l, count = STAGE1_BIAS[part]
        if (other_kind, other_finger, other_l) != (kind, finger, l) or count % units:
            raise ValueError(f"{part} is no whole multiple of the tail mirror's unit {kind} {finger}/{l} um")
        ratios.append(count // units)
    return {"kind": kind, "finger": round(finger / BIAS_UNIT_FINGERS, 6), "l": l,
            "unit_fingers": BIAS_UNIT_FINGERS, "ratios": ratios, "rows": TAIL_MIRROR_ROWS,
            "dummies": CELL_DUMMIES, "reference_units": units, "names": list(TAIL_MIRROR_OUTPUTS)}


def bias_sinks():
    kind, finger, l_main, units = STAGE1_BIAS["sink"]
    cascode_kind, cascode_finger, l_cascode, cascode_units = STAGE1_BIAS["sink_cascode"]
    if (cascode_kind, cascode_finger, cascode_units) != (kind, finger, units):
        raise ValueError("the bias sink and its cascode must share kind, finger and count to be one stack")
    return {"kind": kind, "finger": round(finger / BIAS_UNIT_FINGERS, 6), "l_main": l_main,
            "l_cascode": l_cascode, "fingers": BIAS_UNIT_FINGERS * units, "dummies": CELL_DUMMIES}
