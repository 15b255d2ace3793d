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


def level_edges(t, v, level):
    """Times (s) and senses (+1 rising, -1 falling) at which v crosses level, interpolated."""
    t, v = record(t, v)
    level = number(level, "level")
    above = v > level
    edges = []
    for k in np.flatnonzero(above[1:] != above[:-1]):
        share = (level - v[k]) / (v[k + 1] - v[k])
        edges.append((float(t[k] + share * (t[k + 1] - t[k])), 1 if above[k + 1] else -1))
    return edges


def hold_settling(t, v, edges, band, final_s):
    """Settling of v after each edge of a stimulus that is held between its edges.

    The hold after edges[k] ends at edges[k + 1], the last one at the end of the record; its final
    value is the mean of v over its last final_s. Returns one dict an edge: final (V) and time (s,
    from the edge until v last enters band of final and stays there).
    """
    t, v = record(t, v)
    final_s = number(final_s, "final_s")
    if final_s <= 0:
        raise ValueError(f"final_s must be positive, got {final_s}")
    found = []
    for edge, stop in _holds(t, edges):
        if stop - edge <= final_s:
            raise ValueError(f"the hold after {edge:.6g} s lasts {stop - edge:.3g} s, not more than final_s")
        final = window_mean(t, v, stop - final_s, stop)
        hold = t <= stop
        found.append({"final": final, "time": settling_time(t[hold], v[hold], edge, band, final=final)})
    return found


def _holds(t, edges):
    """Each edge with the end of its hold: the next edge, or the record's end after the last."""
    edges = [number(edge, "edge") for edge in edges]
    if not edges:
        raise ValueError("no edges")
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise ValueError(f"edges are not in increasing order: {edges}")
    if not t[0] <= edges[0] or not edges[-1] < t[-1]:
        raise ValueError(f"edges {edges} lie outside the record ({t[0]}, {t[-1]})")
    return list(zip(edges, edges[1:] + [float(t[-1])]))


def hold_excursion(t, v, edges, final_s, window_s):
    """Largest excursion of v after each edge of a stimulus that is held between its edges.

    The hold after edges[k] ends at edges[k + 1], the last one at the end of the record; its final
    value is the mean of v over its last final_s. Returns one dict an edge: final (V), excursion (V,
    v less final at the sample of largest magnitude within window_s after the edge, signed) and time
    (s, from the edge to that sample).
    """
    t, v = record(t, v)
    final_s = number(final_s, "final_s")
    window_s = number(window_s, "window_s")
    if final_s <= 0 or window_s <= 0:
        raise ValueError(f"final_s and window_s must be positive, got {final_s} and {window_s}")
    found = []
    for edge, stop in _holds(t, edges):
        # the final value's window lies after the excursion's, so that a kick cannot move its own reference
        if stop - edge < window_s + final_s:
            raise ValueError(f"the hold after {edge:.6g} s lasts {stop - edge:.3g} s, less than the "
                             f"{window_s:.3g} s window and the {final_s:.3g} s final value")
        final = window_mean(t, v, stop - final_s, stop)
        inside = (t > edge) & (t <= edge + window_s)
        if not inside.any():
            raise ValueError(f"no sample within {window_s:.3g} s after the edge at {edge:.6g} s")
        deviation = v[inside] - final
        k = int(np.argmax(np.abs(deviation)))
        found.append({"final": final, "excursion": float(deviation[k]), "time": float(t[inside][k] - edge)})
    return found
