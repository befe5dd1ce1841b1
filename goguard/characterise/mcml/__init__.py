from .cells import characterise, timed_cells

__all__ = ["characterise", "timed_cells"]
