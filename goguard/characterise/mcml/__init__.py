from .cells import characterise, logic_cells

__all__ = ["characterise", "logic_cells"]
