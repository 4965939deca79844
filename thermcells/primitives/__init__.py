from .common import ParameterError
from .guard_ring import GuardRing, GuardRingParameters
from .pnp_array import PnpArray, PnpArrayParameters
from .res_array import ResArray, ResArrayParameters

PRIMITIVES = {
    "guard_ring": (GuardRing, GuardRingParameters),
    "pnp_array": (PnpArray, PnpArrayParameters),
    "res_array": (ResArray, ResArrayParameters),
}

__all__ = ["PRIMITIVES", "ParameterError", "GuardRing", "GuardRingParameters", "PnpArray", "PnpArrayParameters", "ResArray",
           "ResArrayParameters"]
