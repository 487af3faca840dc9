# ---------------------------------------------------------------------------------------------
# measure: figures from simulated waveforms
# ---------------------------------------------------------------------------------------------
# measure.loop is not imported here, so that `python3 -m measure.loop` runs clean.

from measure.waves import MeasureError, edges, mean_power, read_wrdata
from measure.tie import spur_dbc, tie

__all__ = [
    "MeasureError",
    "edges",
    "mean_power",
    "read_wrdata",
    "spur_dbc",
    "tie",
]
