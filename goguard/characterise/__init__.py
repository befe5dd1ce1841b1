from .cells import CellResult, characterise

__all__ = ["CellResult", "characterise"]
