"""Pulse harmonics after C. Enz and V. Kopta, "RF Power Amplifiers", lecture 11 of "Low-power Radio Design
for the IoT", section "Reduced Conduction Angle"."""

import math

import numpy as np

FLOOR_TOLERANCE = 1.05


def conduction_angle(quiescent, minimum, peak):
    """Conduction angle alpha (rad) and floor of a device that idles at quiescent and reaches peak.

    Above its floor the device current is a cosine cut at cos(alpha/2), and at the zero crossing of the
    drive (theta = pi/2) it passes through quiescent. A device that never falls to minimum is class A:
    alpha = 2 pi, and its floor is the trough 2 quiescent - peak.
    """
    quiescent, minimum, peak = (float(x) for x in (quiescent, minimum, peak))
    # the class-AB control holds the idle device near its quiescent current, and the output stage's
    # run can read that floor a few percent above the idle point's figure: such a floor is the idle
    # current, a device that never dips below it
    if quiescent < minimum <= FLOOR_TOLERANCE * quiescent:
        minimum = quiescent
    if not minimum <= quiescent < peak:
        raise ValueError(f"currents must satisfy minimum <= quiescent < peak, got {minimum:.4g}, {quiescent:.4g}, {peak:.4g}")
    share = (quiescent - minimum) / (peak - minimum)
    if share >= 0.5:
        return 2 * math.pi, 2 * quiescent - peak
    return 2 * math.acos(-share / (1 - share)), minimum


def pulse_harmonics(height, alpha, orders):
    """Cosine amplitudes I_n of a pulse of the given height and conduction angle, centred on theta = 0.

    Order 0 is the mean (I_DC); the pulse is height (cos theta - cos(alpha/2)) / (1 - cos(alpha/2))
    for |theta| < alpha/2 and zero elsewhere.
    """
    if not 0 < alpha <= 2 * math.pi:
        raise ValueError(f"conduction angle must lie in (0, 2 pi], got {alpha}")
    cut = math.cos(alpha / 2)
    scale = height / (1 - cut)
    result = []
    for n in orders:
        if n == 0:
            value = scale / (2 * math.pi) * (2 * math.sin(alpha / 2) - alpha * cut)
        elif n == 1:
            value = scale / (2 * math.pi) * (alpha - math.sin(alpha))
        else:
            value = scale / math.pi * (
                math.sin((n - 1) * alpha / 2) / (n - 1)
                + math.sin((n + 1) * alpha / 2) / (n + 1)
                - 2 * cut * math.sin(n * alpha / 2) / n
            )
        result.append(value)
    return np.array(result)


def pulse_waveform(theta, floor, height, alpha):
    """Device current over theta: the floor plus the cut cosine pulse."""
    cut = math.cos(alpha / 2)
    return floor + height * np.clip(np.cos(theta) - cut, 0, None) / (1 - cut)


class Device:
    """One output device over a period of the load current, pulse centred on its own peak."""

    def __init__(self, quiescent, minimum, peak):
        self.alpha, self.floor = conduction_angle(quiescent, minimum, peak)
        self.height = peak - self.floor

    def harmonics(self, orders):
        amplitudes = pulse_harmonics(self.height, self.alpha, orders)
        return amplitudes + np.where(np.asarray(orders) == 0, self.floor, 0.0)

    def current(self, theta):
        return pulse_waveform(theta, self.floor, self.height, self.alpha)


def push_pull(source, sink, orders):
    """Cosine amplitudes of I(source) - I(sink), the sink's pulse half a period after the source's.

    Shifting a pulse by pi multiplies its n-th harmonic by (-1)^n, so even orders cancel between
    matched halves and odd ones add.
    """
    orders = np.asarray(orders)
    return source.harmonics(orders) - (-1.0) ** orders * sink.harmonics(orders)
