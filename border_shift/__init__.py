"""border-shift: a level-converting standard-cell library for SkyWater SKY130."""
from . import rules
from .geometry import Cell, Instance, Label, OffGridError, Path, Rect

__all__ = ["Cell", "Instance", "Label", "OffGridError", "Path", "Rect", "rules"]
