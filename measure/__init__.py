"""chargetileclock: measurements taken from simulated waveforms.

waves  reads ngspice wrdata tables; edge times; mean supply power.
loop   reference/feedback phase errors, lock figures, and the command line of the closed-loop bench
       (import measure.loop; it is left out here so that `python3 -m measure.loop` runs clean).
tie    time-interval error of an edge train and the reference spur it carries.

Every function raises MeasureError (a ValueError) on input it cannot measure; none returns a
figure it could not compute.
"""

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
