"""alyon-tank measurements (product code): numpy arrays in, figures out.

Library (import from here or from the modules):
  meas.wave   read_wrdata, check_record, MeasError: ngspice wrdata files
  meas.core   crossings, settling rule (settle_frequency, settle_series,
              settle_cycle_mean, drift_test), tank_point, envelope,
              duty_cycle, half_pp, integral
Commands (python3 -m ..., run from the project root; each prints tables as
'#' lines, then its figures as `name = number`, or fails on stderr with exit 1):
  meas.tune DIR --tau-ns T
  meas.startup DIR --t-en-ns 5 --amp-floor-v A --tau-ns T [--points B:V,...]
  meas.duty DIR --vdd X --target-ghz 2.4 --tol-mhz 5 --tau-ns T
  meas.pushing DIR --dv 0.05 --tau-ns T
  meas.idd DIR --tau-ns T
  meas.pnoise DIR --tau-ns T --temp-c C
  meas.freq FILE --tau-ns T        (diagnostic, one record)
The settling rule and its numbers are in meas.core's docstring.
"""

from .core import (Settling, TankPoint, Window, crossings, drift_test, duty_cycle, envelope,
                   half_pp, integral, settle_cycle_mean, settle_frequency, settle_series,
                   tank_point, window_frequency)
from .wave import MeasError, check_record, read_wrdata

__all__ = ["MeasError", "Settling", "TankPoint", "Window", "check_record", "crossings",
           "drift_test", "duty_cycle", "envelope", "half_pp", "integral", "read_wrdata",
           "settle_cycle_mean", "settle_frequency", "settle_series", "tank_point",
           "window_frequency"]
