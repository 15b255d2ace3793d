import numpy as np

from ._series import record


def margins(f, gain):
    """Crossover, phase margin, gain margin and low-frequency gain of a loop gain T(f).

    gain is complex T = -v(return)/v(drive); the phase margin is 180 deg plus the unwrapped
    phase of T where |T| first falls through 1.
    """
    f, real, imaginary = record(f, np.real(gain), np.imag(gain))
    if f[0] <= 0:
        raise ValueError(f"frequencies must be positive, got {f[0]}")
    loop = real + 1j * imaginary
    magnitude = np.abs(loop)
    if (magnitude == 0).any():
        raise ValueError("loop gain is exactly zero at some frequency")
    decibels = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise ValueError(f"loop gain starts at {phase[0]:.1f} deg: the feedback is positive or the sign is swapped")
    if decibels[0] <= 0:
        raise ValueError(f"loop gain is {decibels[0]:.1f} dB at the lowest frequency, so there is no crossover")
    below = np.flatnonzero(decibels <= 0)
    if not below.size:
        raise ValueError(f"loop gain is still {decibels[-1]:.1f} dB at the highest frequency")
    cross = below[0]
    logf = np.log10(f)
    share = decibels[cross - 1] / (decibels[cross - 1] - decibels[cross])
    ugf = 10 ** (logf[cross - 1] + share * (logf[cross] - logf[cross - 1]))
    pm = 180 + phase[cross - 1] + share * (phase[cross] - phase[cross - 1])
    result = {"ugf_hz": float(ugf), "pm_deg": float(pm), "a0_db": float(decibels[0]), "gm_db": None}
    turn = np.flatnonzero(phase <= -180)
    if turn.size and turn[0] > 0:
        k = turn[0]
        share = (phase[k - 1] + 180) / (phase[k - 1] - phase[k])
        level = decibels[k - 1] + share * (decibels[k] - decibels[k - 1])
        result["gm_db"] = float(-level)
    return result
