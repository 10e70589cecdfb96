# ==============================================================================
# sizing.py    device sizes of the capacitive sensing amplifier
# ==============================================================================

# Sensing-node pseudo-resistor, sized at ff_hot (doc/design-notes.md, section 2)
SENSE_PSEUDO_RES = {"w": 0.15, "l": 10.0}

# ------------------------------------------------------------------------------
# Stage-1 bias, as (kind, finger um, l um, unit count)
# ------------------------------------------------------------------------------

# IBIAS gives 10 uA into five units. Each unit of the NMOS mirror carries
# 2 uA, and the sinks of the PMOS reference and of the load-diode replica are
# cascoded from the upper reference diode, so their drains sit at the
# reference's own VDS. The long diodes that set VCN and VCM hold their levels
# at tt only, because they do not follow the drop across the pseudo-resistors.
STAGE1_BIAS = {
    "reference":         ("nmos", 4.8, 2.0,  5),
    "reference_cascode": ("nmos", 4.8, 1.0,  5),
    "sink":              ("nmos", 4.8, 2.0,  1),
    "sink_cascode":      ("nmos", 4.8, 1.0,  1),
    "tail":              ("nmos", 4.8, 2.0, 25),
    "pmos_unit":         ("pmos", 2.0, 2.0,  1),
    "cascode_bias":      ("nmos", 0.3, 12.0, 1),
    "input_bias":        ("nmos", 0.5, 12.0, 1),
    "cm_tail":           ("nmos", 4.8, 2.0,  1),
    "cm_sense":          ("nmos", 1.0, 1.0,  1),
    "cm_reference":      ("nmos", 1.0, 1.0,  2),
    "cm_load":           ("pmos", 1.0, 1.0,  2),
    "tune":              ("nmos", 2.0, 0.5,  2),
    "tune_tail":         ("nmos", 4.8, 2.0,  2),
}

# ------------------------------------------------------------------------------
# Stage-1 core, chosen by gm/ID (doc/design-notes.md, section 5)
# ------------------------------------------------------------------------------

STAGE1_BRANCH_CURRENT = 25e-6
STAGE1_DIODE_CURRENT  = 2e-6

# (gm/ID 1/V, L um, fingers per side, VDS V or None where it follows the diode)
STAGE1_CORE = {
    "input":   (23.0, 0.5,  20, 0.3),
    "cascode": (22.0, 0.26, 20, 0.3),
    "diode":   (22.0, 0.5,  4,  None),
    "source":  (13.0, 2.0,  12, None),
}


def stage1_choice():
    from ...design import gmid

    parts = {name: gmid.DeviceChoice(*values) for name, values in STAGE1_CORE.items()}
    return gmid.Stage1Choice(STAGE1_BRANCH_CURRENT, STAGE1_DIODE_CURRENT, **parts)


def stage1_sizes():
    from ...design import gmid

    return gmid.size_stage1(stage1_choice())
