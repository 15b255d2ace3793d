import numpy as np

from ._series import number, record, window_mean


def settling_time(t, v, t_edge, band, final=None, final_window=None):
    """Time (s) from t_edge until v last enters band of its final value and stays there."""
    t, v = record(t, v)
    t_edge = number(t_edge, "t_edge")
    band = number(band, "band")
    if band <= 0:
        raise ValueError(f"band must be positive, got {band}")
    if not t[0] <= t_edge < t[-1]:
        raise ValueError(f"t_edge {t_edge} lies outside the record ({t[0]}, {t[-1]})")
    if (final is None) == (final_window is None):
        raise ValueError("give exactly one of final and final_window")
    if final is None:
        try:
            window = tuple(final_window)
        except TypeError as exc:
            raise ValueError(f"final_window must be a pair of times, got {final_window!r}") from exc
        if len(window) != 2:
            raise ValueError(f"final_window must be a pair of times, got {final_window!r}")
        start, stop = (number(x, "final_window") for x in window)
        final = window_mean(t, v, start, stop)
    else:
        final = number(final, "final")

    # the edge itself becomes the first sample so a crossing just after it is seen
    after = t > t_edge
    times = np.concatenate(([t_edge], t[after]))
    deviation = np.concatenate(([np.interp(t_edge, t, v)], v[after])) - final
    outside = np.abs(deviation) > band
    if outside[-1]:
        raise ValueError(
            f"signal never settles: {deviation[-1]:.6g} from final at the last sample, band {band:.6g}"
        )
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    level = np.sign(deviation[last]) * band
    fraction = (deviation[last] - level) / (deviation[last] - deviation[last + 1])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    return float(crossing - t_edge)
