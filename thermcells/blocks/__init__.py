from .ptat_ref import PtatRef, PtatRefParameters

BLOCKS = {"ptat_ref": (PtatRef, PtatRefParameters)}

__all__ = ["BLOCKS", "PtatRef", "PtatRefParameters"]
