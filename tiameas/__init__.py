# ---------------------------------------------------------------------------
# __init__.py    TIA measurement library
# ---------------------------------------------------------------------------

from tiameas.spice import MeasureError, parse_figures, read_wrdata, require

__all__ = ["MeasureError", "parse_figures", "read_wrdata", "require"]
