from .fits import load, validate
from .loop import Loop, wrap_ps

__all__ = ["Loop", "load", "validate", "wrap_ps"]
