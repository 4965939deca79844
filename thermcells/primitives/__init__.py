from .common import ParameterError
from .guard_ring import GuardRing, GuardRingParameters
from .pnp_array import PnpArray, PnpArrayParameters

PRIMITIVES = {
    "guard_ring": (GuardRing, GuardRingParameters),
    "pnp_array": (PnpArray, PnpArrayParameters),
}

__all__ = ["PRIMITIVES", "ParameterError", "GuardRing", "GuardRingParameters", "PnpArray", "PnpArrayParameters"]
