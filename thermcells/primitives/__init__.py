from .common import ParameterError
from .current_mirror import CurrentMirror, CurrentMirrorParameters
from .diff_pair import DiffPair, DiffPairParameters
from .gate_cap import GateCap, GateCapParameters
from .guard_ring import GuardRing, GuardRingParameters
from .mim_array import MimArray, MimArrayParameters
from .pnp_array import PnpArray, PnpArrayParameters
from .res_array import ResArray, ResArrayParameters

PRIMITIVES = {
    "current_mirror": (CurrentMirror, CurrentMirrorParameters),
    "diff_pair": (DiffPair, DiffPairParameters),
    "gate_cap": (GateCap, GateCapParameters),
    "guard_ring": (GuardRing, GuardRingParameters),
    "mim_array": (MimArray, MimArrayParameters),
    "pnp_array": (PnpArray, PnpArrayParameters),
    "res_array": (ResArray, ResArrayParameters),
}

__all__ = ["PRIMITIVES", "ParameterError", "CurrentMirror", "CurrentMirrorParameters", "DiffPair", "DiffPairParameters", "GateCap", "GateCapParameters", "GuardRing", "GuardRingParameters", "MimArray", "MimArrayParameters",
           "PnpArray", "PnpArrayParameters", "ResArray", "ResArrayParameters"]
