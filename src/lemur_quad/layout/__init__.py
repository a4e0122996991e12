from .generator import CELL, build, draw, main, write
from .pcells import LayoutError

__all__ = ["CELL", "LayoutError", "build", "draw", "main", "write"]
