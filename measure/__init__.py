from ._series import window_mean
from .efficiency import efficiency
from .loop import margins
from .operating import point_faults
from .probes import headroom, probe_faults
from .rawfile import RawFileError, read
from .settling import settling_time
from .thd import harmonics, thd_dbc
from .worst import worst

__all__ = ["RawFileError", "efficiency", "harmonics", "headroom", "margins", "point_faults", "probe_faults", "read", "settling_time", "thd_dbc", "window_mean", "worst"]
