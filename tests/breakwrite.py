"""Raw records of a loop break as a deck writes them, for a known return ratio."""
import numpy as np

from rawwrite import write_raw


def injections(gain, loading=1e-3):
    """v(out), v(inn) of the voltage run and i(vinject) of the current run that give return ratio gain.

    The break is a controlled source A into the return side's impedance Z, loaded by the drive side's
    admittance Y, k = Z Y: T = A/(1 + k), T_v = A + k, T_i = (1 + A)/k, and the probe carries
    T_i/(1 + T_i) of the 1 A injected.
    """
    gain = np.asarray(gain, dtype=complex)
    amplifier = gain * (1 + loading)
    through_voltage = amplifier + loading
    through_current = (1 + amplifier) / loading
    v_inn = np.ones_like(gain)
    return -through_voltage * v_inn, v_inn, through_current / (1 + through_current)


def write_break(folder, stem, n, f, gain, loading=1e-3):
    """{stem}_ac{n}.raw and {stem}_aci{n}.raw for return ratio gain at frequencies f."""
    v_out, v_inn, i_probe = injections(gain, loading)
    frequency = np.asarray(f) + 0j
    write_raw(folder / f"{stem}_ac{n}.raw", {"frequency": frequency, "v(out)": v_out, "v(inn)": v_inn}, plotname="AC Analysis")
    write_raw(folder / f"{stem}_aci{n}.raw", {"frequency": frequency, "i(vinject)": i_probe}, plotname="AC Analysis")
