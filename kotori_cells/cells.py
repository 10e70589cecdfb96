# ==============================================================================
# cells.py    cells that are built and signed off
# ==============================================================================

from .blocks.capsense_amp import sizing
from .blocks.capsense_amp.stage1 import Stage1
from .primitives import GuardRingN, GuardRingP, PseudoResistor


def library():
    """Cell name to primitive, in build order."""
    return {
        "pseudo_res": PseudoResistor(**sizing.SENSE_PSEUDO_RES),
    }


def schematics():
    """Blocks that have a schematic and no layout yet."""
    return {
        "capsense_stage1": Stage1(),
    }


def samples():
    """Primitives at the corners of their parameter ranges, for a DRC run."""
    return {
        "sample_ring_p_least": GuardRingP((0.0, 0.0, 0.6, 0.6), width=0.30, pitch=0.34),
        "sample_ring_p_most": GuardRingP((0.0, 0.0, 20.0, 7.5), width=2.0, pitch=5.0),
        "sample_ring_p_odd": GuardRingP((0.005, 0.0, 3.335, 1.105), width=0.5, pitch=0.35),
        "sample_ring_n_least": GuardRingN((0.0, 0.0, 1.1, 1.1), width=0.30, pitch=0.34),
        "sample_ring_n_most": GuardRingN((0.0, 0.0, 20.0, 7.5), width=2.0, pitch=5.0),
        "sample_ring_n_odd": GuardRingN((0.005, 0.0, 3.335, 1.105), width=0.5, pitch=0.35),
        "sample_pseudo_res_short": PseudoResistor(w=0.15, l=0.5),
        "sample_pseudo_res_long": PseudoResistor(w=0.15, l=20.0),
        "sample_pseudo_res_wide": PseudoResistor(w=2.0, l=0.5),
        "sample_pseudo_res_largest": PseudoResistor(w=2.0, l=20.0),
    }
