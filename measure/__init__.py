from ._series import window_mean
from .efficiency import efficiency
from .loop import break_response, closed_response, margins, peaking, return_ratio
from .operating import in_lp, iq_window, point_faults, run_in_lp
from .probes import headroom, probe_faults
from .rawfile import RawFileError, read
from .settling import hold_excursion, hold_settling, level_edges, settling_time
from .thd import harmonics, thd_dbc
from .worst import worst

__all__ = ["RawFileError", "break_response", "closed_response", "efficiency", "harmonics", "headroom", "hold_excursion", "hold_settling", "in_lp", "iq_window", "level_edges", "margins", "peaking", "point_faults", "probe_faults", "read", "return_ratio", "run_in_lp", "settling_time", "thd_dbc", "window_mean", "worst"]
