# ==============================================================================
# __init__.py    parameterised primitives
# ==============================================================================

from .cascode import CascodeStack
from .diff_pair import DiffPair
from .guard_ring import GuardRingN, GuardRingP
from .mirror import Mirror
from .mos_resistor import MosResistor
from .pseudo_res import PseudoResistor
from .resistor import Resistor

__all__ = ["CascodeStack", "DiffPair", "GuardRingN", "GuardRingP", "Mirror", "MosResistor", "PseudoResistor",
           "Resistor"]
