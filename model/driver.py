import math

import numpy as np

from measure import efficiency

from .blockruns import LOOP_MID
from .classab import Device, push_pull

LOAD_OHM = 1e3
LOAD_F = 30e-12
ORDERS = np.arange(2, 11)
POINTS = 4096
# the tracking term reads the loop where one device carries the load; the crossover is the pulses' term
CROSSOVER_BAND_V = 0.2
GBW_SPOT_HZ = 100e3
IDLE_SPAN_A = 20e-6


def _interpolate_complex(f, frequency, gain):
    """T at f, interpolated in log frequency on log magnitude and unwrapped phase."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if f.min() < frequency[0] or f.max() > frequency[-1]:
        raise ValueError(f"{f.min():.3g} to {f.max():.3g} Hz lies outside the loop run ({frequency[0]:.3g} to {frequency[-1]:.3g} Hz)")
    x = np.log(frequency)
    magnitude = np.interp(np.log(f), x, np.log(np.abs(gain)))
    phase = np.interp(np.log(f), x, np.unwrap(np.angle(gain)))
    return np.exp(magnitude + 1j * phase)


class DriverModel:
    """Offset, gain error, noise and distortion of the unity-gain driver from its block runs."""

    def __init__(self, runs, load_ohm=LOAD_OHM, load_f=LOAD_F):
        self.runs = runs
        self.load_ohm = load_ohm
        self.load_f = load_f
        self.mid = runs.vdd / 2
        self.loop = runs.loops[LOOP_MID]

        current = runs.load_current_a
        self.quiescent_source = float(np.interp(0.0, current, runs.source_a))
        self.quiescent_sink = float(np.interp(0.0, current, runs.sink_a))
        near = np.abs(current) <= IDLE_SPAN_A
        if near.sum() < 3:
            raise ValueError("the output stage run has fewer than three points within 20 uA of idle")
        # both miller capacitors are equal, so the drive is the mean of the two gates
        self.gm_out = float(-np.polyfit(runs.drive_v[near], current[near], 1)[0])
        if self.gm_out <= 0:
            raise ValueError(f"the output stage's transconductance at idle is {self.gm_out:.3g} S, not positive")

        levels = [(loop.level_v, self._gbw(loop)) for loop in runs.loops if abs(loop.level_v - self.mid) >= CROSSOVER_BAND_V]
        below = [level for level, _ in levels if level < self.mid]
        above = [level for level, _ in levels if level > self.mid]
        if not below or not above:
            raise ValueError(f"the loop runs need a level at least {CROSSOVER_BAND_V} V from mid-supply on each side")
        self.levels_v, self.gbw_hz = (np.array(x) for x in zip(*sorted(levels)))

    @staticmethod
    def _gbw(loop):
        return float(abs(_interpolate_complex(GBW_SPOT_HZ, loop.frequency_hz, loop.gain)[0]) * GBW_SPOT_HZ)

    def load_impedance(self, f):
        return self.load_ohm / (1 + 2j * math.pi * np.asarray(f) * self.load_ohm * self.load_f)

    def devices(self, amplitude_v, frequency_hz):
        """The output devices' pulses at a load-voltage amplitude: MP sources, MN sinks."""
        peak = amplitude_v / abs(self.load_impedance(frequency_hz))
        current = self.runs.load_current_a
        if not (current[0] <= -peak and peak <= current[-1]):
            raise ValueError(
                f"a peak load current of {1e3 * peak:.3f} mA lies beyond the output stage run "
                f"({1e3 * current[0]:.3f} to {1e3 * current[-1]:.3f} mA)"
            )
        source = Device(self.quiescent_source, np.interp(-peak, current, self.runs.source_a), np.interp(peak, current, self.runs.source_a))
        sink = Device(self.quiescent_sink, np.interp(peak, current, self.runs.sink_a), np.interp(-peak, current, self.runs.sink_a))
        return source, sink

    def return_ratio(self, f):
        """1 + loop gain round the output devices: their local miller loop times the whole loop."""
        return (1 + self.gm_out * self.load_impedance(f)) * (1 + _interpolate_complex(f, self.loop.frequency_hz, self.loop.gain))

    def crossover(self, amplitude_v, frequency_hz, orders=ORDERS):
        """Output harmonics over the fundamental from the push-pull pulses, divided by the return ratio."""
        source, sink = self.devices(amplitude_v, frequency_hz)
        difference = push_pull(source, sink, np.concatenate(([1], orders)))
        return difference[1:] / difference[0] / self.return_ratio(np.asarray(orders) * frequency_hz)

    def input_stage(self, amplitude_v, frequency_hz, orders=ORDERS):
        """Output harmonics (volts, complex) from offset against common mode and the tracking error."""
        theta = 2 * math.pi * np.arange(POINTS) / POINTS
        level = self.mid + amplitude_v * np.cos(theta)
        slope = -2 * math.pi * frequency_hz * amplitude_v * np.sin(theta)
        tracking = slope / (2 * math.pi * np.interp(level, self.levels_v, self.gbw_hz))
        offset = np.interp(level, self.runs.offset_level_v, self.runs.offset_v)
        spectrum = 2 * np.fft.rfft(level - tracking + offset) / POINTS
        return spectrum[1], spectrum[np.asarray(orders)]

    def harmonics(self, amplitude_v, frequency_hz, orders=ORDERS):
        """Each term's output harmonics over the fundamental, and their sum."""
        fundamental, from_input = self.input_stage(amplitude_v, frequency_hz, orders)
        from_input = from_input / abs(fundamental)
        from_output = self.crossover(amplitude_v, frequency_hz, orders) * fundamental / abs(fundamental)
        return {"input": from_input, "crossover": from_output, "total": from_input + from_output}

    def thd_dbc(self, amplitude_v, frequency_hz, term="total"):
        parts = self.harmonics(amplitude_v, frequency_hz)[term]
        return float(10 * np.log10(np.sum(np.abs(parts) ** 2)))

    def efficiency(self, amplitude_v, frequency_hz):
        """Load power over supply power, the core idling and MP carrying its pulse, through measure.efficiency."""
        source, _ = self.devices(amplitude_v, frequency_hz)
        theta = np.linspace(0, 2 * math.pi, POINTS + 1)
        time = theta / (2 * math.pi * frequency_hz)
        load = self.mid + amplitude_v * np.cos(theta)
        supply = self.runs.core_idle_a + source.current(theta)
        return efficiency(time, load, supply, self.runs.vdd, self.mid, self.load_ohm)

    def offset_v(self):
        return float(np.interp(self.mid, self.runs.offset_level_v, self.runs.offset_v))

    def gain_error(self):
        """1 / (1 + T) at the loop run's lowest frequency."""
        return float(1 / abs(1 + self.loop.gain[0]))

    def noise_density(self, f):
        return float(np.exp(np.interp(np.log(f), np.log(self.runs.noise_hz), np.log(self.runs.noise_density))))
