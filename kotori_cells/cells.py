# ==============================================================================
# cells.py    cells that are built and signed off
# ==============================================================================

from .blocks.capsense_amp import sizing
from .blocks.capsense_amp.amplifier import Amplifier
from .blocks.capsense_amp.stage1 import Stage1
from .blocks.capsense_amp.stage2 import Path, Stage2
from .design.stage2_loops import LoopPath
from .primitives import (CascodeStack, DiffPair, GuardRingN, GuardRingP, Mirror, MosResistor, PseudoResistor,
                         Resistor)


def library():
    """Cell name to primitive, in build order."""
    return {
        "capsense_amp":  Amplifier(),
        "pseudo_res":    PseudoResistor(**sizing.SENSE_PSEUDO_RES),
        "input_pair":    DiffPair(**sizing.input_pair()),
        "load_diodes":   DiffPair(**sizing.load_diodes()),
        "tail_mirror":   Mirror(**sizing.tail_mirror()),
        "bias_sinks":    CascodeStack(**sizing.bias_sinks()),
        "level_divider": Resistor(**sizing.STAGE1_DIVIDER),
    }


def schematics():
    """Blocks that have a schematic and no layout yet."""
    return {
        "capsense_stage1": Stage1(),
        "capsense_stage2": Stage2(),
        "capsense_path": Path(),
        "capsense_path_fbx": Path(feedback={"FBP": "FBX", "FBN": "FBX"}),
        "capsense_path_loop": LoopPath(),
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
        "sample_pair_n_least": DiffPair("nmos", finger=0.6, l=0.13, fingers=4, rows=1, dummies=1),
        "sample_pair_p_least": DiffPair("pmos", finger=0.3, l=0.13, fingers=4, rows=2, dummies=1, input_pair=False),
        "sample_pair_n_largest": DiffPair("nmos", finger=10.0, l=10.0, fingers=4, rows=1, dummies=4),
        "sample_pair_p_largest": DiffPair("pmos", finger=10.0, l=10.0, fingers=4, rows=1, dummies=4),
        "sample_pair_n_most": DiffPair("nmos", finger=0.6, l=0.13, fingers=64, rows=8, dummies=1),
        "sample_mirror_n_least": Mirror("nmos", finger=0.3, l=0.13, unit_fingers=2, ratios=[1]),
        "sample_mirror_p_least": Mirror("pmos", finger=0.3, l=0.13, unit_fingers=2, ratios=[1]),
        "sample_mirror_n_largest": Mirror("nmos", finger=10.0, l=10.0, unit_fingers=2, ratios=[1], dummies=4),
        "sample_mirror_p_largest": Mirror("pmos", finger=10.0, l=10.0, unit_fingers=2, ratios=[1], dummies=4),
        "sample_mirror_n_most": Mirror("nmos", finger=0.3, l=0.13, unit_fingers=8, ratios=[64, 1, 1, 1, 1, 1, 1, 1],
                                       rows=8),
        "sample_mirror_p_most": Mirror("pmos", finger=0.3, l=0.13, unit_fingers=2, ratios=[1, 2], rows=8,
                                       reference_units=16),
        "sample_cascode_n_least": CascodeStack("nmos", finger=0.3, l_main=0.13, l_cascode=0.13, fingers=2),
        "sample_cascode_p_least": CascodeStack("pmos", finger=0.3, l_main=0.13, l_cascode=0.13, fingers=2),
        "sample_cascode_n_largest": CascodeStack("nmos", finger=10.0, l_main=10.0, l_cascode=10.0, fingers=2,
                                                 dummies=4),
        "sample_cascode_p_largest": CascodeStack("pmos", finger=10.0, l_main=10.0, l_cascode=10.0, fingers=2,
                                                 dummies=4),
        "sample_cascode_n_most": CascodeStack("nmos", finger=0.3, l_main=0.13, l_cascode=10.0, fingers=32),
        "sample_cascode_pair_least": DiffPair("nmos", finger=0.6, l=0.13, fingers=4, cascode_l=0.13),
        "sample_cascode_pair_largest": DiffPair("pmos", finger=10.0, l=10.0, fingers=4, cascode_l=10.0,
                                                rows=2, dummies=4),
        "sample_bank_n_single": Mirror("nmos", finger=0.3, l=0.13, unit_fingers=2, ratios=[], diode=False),
        "sample_bank_p_largest": Mirror("pmos", finger=10.0, l=10.0, unit_fingers=2, ratios=[], rows=2,
                                        reference_units=2, dummies=4, diode=False),
        "sample_resistor_least": Resistor(w=0.5, length=0.5, runs=(1,), dummies=1),
        "sample_resistor_largest": Resistor(w=10.0, length=100.0, runs=(1, 1), dummies=1),
        "sample_resistor_most": Resistor(w=0.5, length=0.5, runs=(64,) * 8, dummies=1),
        "sample_resistor_dummies": Resistor(w=0.5, length=2.0, runs=(1, 2, 1), dummies=4),
        "sample_mos_resistor_least": MosResistor("nmos", finger=0.3, l=0.13, series=1, units=1),
        "sample_mos_resistor_largest": MosResistor("nmos", finger=10.0, l=10.0, series=8, units=1, dummies=4),
        "sample_mos_resistor_most": MosResistor("nmos", finger=0.3, l=0.13, series=8, units=8),
        "sample_mos_resistor_p": MosResistor("pmos", finger=0.3, l=0.13, series=3, units=2, dummies=2),
    }
