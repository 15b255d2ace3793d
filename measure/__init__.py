from ._series import window_mean
from .efficiency import efficiency
from .loop import margins
from .operating import in_lp, iq_window, point_faults, run_in_lp
from .probes import headroom, probe_faults
from .rawfile import RawFileError, read
from .settling import hold_excursion, hold_settling, level_edges, settling_time
from .thd import harmonics, thd_dbc
from .worst import worst

__all__ = ["RawFileError", "efficiency", "harmonics", "headroom", "hold_excursion", "hold_settling", "in_lp", "iq_window", "level_edges", "margins", "point_faults", "probe_faults", "read", "run_in_lp", "settling_time", "thd_dbc", "window_mean", "worst"]
