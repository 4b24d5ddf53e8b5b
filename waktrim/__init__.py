# ==============================================================================
# __init__.py    waktrim measurement package
# ==============================================================================

from waktrim.tables import MeasurementError, read_params, read_table

__all__ = ["MeasurementError", "read_params", "read_table"]
