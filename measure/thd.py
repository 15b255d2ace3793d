import numpy as np

from ._series import integer, number, record

POINTS_PER_PERIOD = 4096


def _amplitudes(t, v, f0, periods, orders):
    t, v = record(t, v)
    f0 = number(f0, "f0")
    if f0 <= 0:
        raise ValueError(f"f0 must be positive, got {f0}")
    periods = integer(periods, "periods", 1)
    period = 1.0 / f0
    start = t[-1] - periods * period
    if start < t[0] - 1e-9 * period:
        raise ValueError(
            f"record spans {t[-1] - t[0]:.6g} s, shorter than {periods} periods of {period:.6g} s"
        )
    per_period = max(POINTS_PER_PERIOD, 64 * max(orders))
    count = periods * per_period
    grid = start + np.arange(count) * (period / per_period)
    samples = np.interp(grid, t, v)
    spectrum = np.fft.rfft(samples) / count
    return [float(2 * abs(spectrum[order * periods])) for order in orders], float(np.max(np.abs(samples)))


def harmonics(t, v, f0, periods, first_harmonic=1, last=10):
    """Peak amplitudes of harmonics first_harmonic..last over the last whole periods of the record."""
    first_harmonic = integer(first_harmonic, "first_harmonic", 1)
    last = integer(last, "last", first_harmonic)
    amplitudes, _ = _amplitudes(t, v, f0, periods, list(range(first_harmonic, last + 1)))
    return amplitudes


def thd_dbc(t, v, f0, periods, harmonics=range(2, 11)):
    """Total harmonic distortion (dBc) over the last whole periods of the record."""
    orders = [integer(order, "harmonic", 2) for order in harmonics]
    if not orders:
        raise ValueError("no harmonics to sum")
    amplitudes, peak = _amplitudes(t, v, f0, periods, [1] + orders)
    fundamental = amplitudes[0]
    if fundamental <= 1e-12 * peak:
        raise ValueError(f"fundamental at {f0:.6g} Hz is zero ({fundamental:.3g} against a peak of {peak:.3g})")
    distortion = np.sqrt(np.sum(np.square(amplitudes[1:])))
    if distortion == 0:
        return float("-inf")
    return float(20 * np.log10(distortion / fundamental))
