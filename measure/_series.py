import numpy as np


def record(t, *signals):
    """Checked float arrays of a sampled record: time first, then the signals."""
    arrays = []
    for name, values in [("time", t)] + [(f"signal {n + 1}", s) for n, s in enumerate(signals)]:
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as exc:
            raise ValueError(f"{name} is not numeric: {exc}") from exc
        if array.ndim != 1:
            raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
        if np.isnan(array).any():
            raise ValueError(f"{name} holds NaN at index {int(np.flatnonzero(np.isnan(array))[0])}")
        if not np.isfinite(array).all():
            raise ValueError(f"{name} holds an infinite value")
        arrays.append(array)
    lengths = {len(a) for a in arrays}
    if len(lengths) != 1:
        raise ValueError(f"arrays differ in length: {[len(a) for a in arrays]}")
    if len(arrays[0]) < 2:
        raise ValueError("record has fewer than two points")
    steps = np.diff(arrays[0])
    if (steps <= 0).any():
        index = int(np.flatnonzero(steps <= 0)[0])
        raise ValueError(f"time is not strictly increasing at index {index + 1}")
    return tuple(arrays)


def number(value, name):
    """A finite float, or ValueError."""
    try:
        result = float(value)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} is not a number: {value!r}") from exc
    if not np.isfinite(result):
        raise ValueError(f"{name} is not finite: {value!r}")
    return result


def integer(value, name, least):
    """An integer not below least, or ValueError."""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, got {value}")
    return int(value)


def integral(t, v):
    """Trapezoid integral of v over t."""
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def window_mean(t, v, start, stop):
    """Time-weighted mean of v over [start, stop], ends interpolated."""
    if not start < stop:
        raise ValueError(f"window ({start}, {stop}) is empty or reversed")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window ({start}, {stop}) lies outside the record ({t[0]}, {t[-1]})")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return integral(times, values) / (stop - start)
