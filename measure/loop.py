import numpy as np

from ._series import record


def return_ratio(v_return, v_drive, i_probe, injected=1.0):
    """Return ratio T at one break in the loop by double injection (Tian's method).

    v_return and v_drive are the two sides of the series voltage source in the run that injects with
    it (drive = return + injection); i_probe is that source's current, from the drive side through the
    source to the return side, in the run that injects the current `injected` into the drive side
    instead. T_v = -v_return/v_drive and T_i = i_probe/(injected - i_probe) each read the loop loaded
    by one side; T = (T_v T_i - 1)/(T_v + T_i + 2) holds for any impedance at the break.
    """
    v_return, v_drive, i_probe = (np.asarray(a, dtype=complex) for a in (v_return, v_drive, i_probe))
    if not v_return.shape == v_drive.shape == i_probe.shape:
        raise ValueError(f"the runs differ in length: {v_return.shape}, {v_drive.shape}, {i_probe.shape}")
    if injected == 0:
        raise ValueError("the injected current is zero")
    if (v_drive == 0).any():
        raise ValueError("the drive side's voltage is exactly zero: the voltage injection did not run")
    shunt = injected - i_probe
    if (shunt == 0).any():
        raise ValueError("all of the injected current returns through the probe: the current injection did not run")
    through_voltage = -v_return / v_drive
    through_current = i_probe / shunt
    total = through_voltage + through_current + 2
    if (total == 0).any():
        raise ValueError("T_v + T_i + 2 is zero at some frequency")
    return (through_voltage * through_current - 1) / total


def margins(f, gain):
    """Crossover, phase margin, gain margin and low-frequency gain of a loop gain T(f).

    gain is the complex return ratio T; the phase margin is 180 deg plus the unwrapped phase of T
    where |T| first falls through 1. The gain margin is -|T| in dB where the phase first reaches
    -180 deg; a loop whose phase stays above it over the whole record gets its attenuation at the
    record's top frequency, and gm_crossed False.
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
    result = {"ugf_hz": float(ugf), "pm_deg": float(pm), "a0_db": float(decibels[0])}
    turn = np.flatnonzero(phase <= -180)
    if turn.size and turn[0] > 0:
        k = turn[0]
        share = (phase[k - 1] + 180) / (phase[k - 1] - phase[k])
        level = decibels[k - 1] + share * (decibels[k] - decibels[k - 1])
        result.update(gm_db=float(-level), gm_crossed=True)
    else:
        result.update(gm_db=float(-decibels[-1]), gm_crossed=False)
    return result


def peaking(f, response):
    """Peak of a closed-loop |H(f)| over its value at the lowest frequency, in dB, and where it lies."""
    f, real, imaginary = record(f, np.real(response), np.imag(response))
    if f[0] <= 0:
        raise ValueError(f"frequencies must be positive, got {f[0]}")
    magnitude = np.abs(real + 1j * imaginary)
    if magnitude[0] == 0:
        raise ValueError("the response is zero at the lowest frequency")
    peak = int(np.argmax(magnitude))
    return {"peak_db": float(20 * np.log10(magnitude[peak] / magnitude[0])), "peak_hz": float(f[peak])}


def break_response(waves, stem, n):
    """Frequency and return ratio of level n from the three records a loop deck writes at its break.

    waves(name) reads one raw record: {stem}_ac{n}.raw holds v(out) and v(inn) with the voltage
    injection, {stem}_aci{n}.raw the probe's current i(vinject) with the current injection (1 A ac).
    """
    voltage = _vectors(waves, f"{stem}_ac{n}.raw", ("frequency", "v(out)", "v(inn)"))
    current = _vectors(waves, f"{stem}_aci{n}.raw", ("frequency", "i(vinject)"))
    f = np.real(voltage["frequency"])
    if f.shape != current["frequency"].shape or not np.allclose(f, np.real(current["frequency"]), rtol=1e-9, atol=0):
        raise ValueError(f"{stem}_ac{n}.raw and {stem}_aci{n}.raw are not on the same frequencies")
    return f, return_ratio(voltage["v(out)"], voltage["v(inn)"], current["i(vinject)"])


def closed_response(waves, stem, n):
    """Frequency and closed-loop OUT/INP of level n from {stem}_cl{n}.raw, the follower driven at INP."""
    run = _vectors(waves, f"{stem}_cl{n}.raw", ("frequency", "v(out)", "v(inp)"))
    if (run["v(inp)"] == 0).any():
        raise ValueError(f"{stem}_cl{n}.raw: v(inp) is zero at some frequency: the input was not driven")
    return np.real(run["frequency"]), run["v(out)"] / run["v(inp)"]


def _vectors(waves, name, keys):
    found = waves(name)
    missing = [key for key in keys if key not in found]
    if missing:
        raise ValueError(f"{name} holds no {', '.join(missing)}")
    return {key: np.asarray(found[key]) for key in keys}
