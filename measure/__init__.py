# ----------------------------------------------------------------------------
# __init__.py  -  frequency measurements on transient waveforms
# ----------------------------------------------------------------------------
from .waveform import (MeasureError, mean_frequency, read_columns,
                       rising_crossings, window_frequency)

__all__ = ["MeasureError", "mean_frequency", "read_columns", "rising_crossings",
           "window_frequency"]
