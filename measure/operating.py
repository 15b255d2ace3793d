import numpy as np

VOS_LIMIT_V = 20e-3
# the output's quiescent window at idle: the specification's 1 kOhm range, and LP's 10 kOhm range
IQ_RANGE_A = (40e-6, 250e-6)
IQ_RANGE_LP_A = (10e-6, 80e-6)
CONDUCTING_A = 1e-6
# the LP pin is read as a level only when it is clearly at one rail
LP_LOW_SHARE = 0.2
LP_HIGH_SHARE = 0.8


def in_lp(v_lp, v_dd):
    """The load range of a run from its LP pin and its supply: True in LP (pin high), False outside.

    LP is the pin above half of VDD; a pin between 20 % and 80 % of VDD is neither level, and a
    missing or non-positive supply reads nothing: both raise ValueError.
    """
    values = {}
    for name, value in (("v(lp)", v_lp), ("v(vdd)", v_dd)):
        try:
            values[name] = float(np.real(value))
        except (TypeError, ValueError):
            raise ValueError(f"{name} is missing or not a number: {value!r}") from None
        if not np.isfinite(values[name]):
            raise ValueError(f"{name} is not finite: {value!r}")
    v_lp, v_dd = values["v(lp)"], values["v(vdd)"]
    if v_dd <= 0:
        raise ValueError(f"v(vdd) = {v_dd:.4g} V: no supply to read the LP pin against")
    share = v_lp / v_dd
    if LP_LOW_SHARE <= share <= LP_HIGH_SHARE:
        raise ValueError(f"v(lp) = {v_lp:.4g} V is {100 * share:.0f} % of v(vdd): neither low nor high")
    return share > 0.5


def run_in_lp(vectors, source="the run"):
    """in_lp from the first point of a run's vectors v(lp) and v(vdd); ValueError when either is absent."""
    missing = [name for name in ("v(lp)", "v(vdd)") if name not in vectors or len(vectors[name]) == 0]
    if missing:
        raise ValueError(f"{source} holds no {' or '.join(missing)}: its load range is unknown")
    try:
        return in_lp(vectors["v(lp)"][0], vectors["v(vdd)"][0])
    except ValueError as exc:
        raise ValueError(f"{source}: {exc}") from None


def iq_window(lp):
    """The quiescent window (A) of the load range: LP's when lp, the 1 kOhm range's when not."""
    if not isinstance(lp, (bool, np.bool_)):
        raise ValueError(f"lp must be True or False, got {lp!r}")
    return IQ_RANGE_LP_A if lp else IQ_RANGE_A


def point_faults(v_out, v_in, i_sink, i_source, idle, *, lp):
    """Reasons why an operating point is not the amplifier's working point; empty when it is.

    i_sink is I(VSSO) and i_source is -I(VDDO), both positive when the output devices conduct.
    At idle (input at mid-supply, no load current) I(VSSO) must lie in the quiescent window of the
    run's load range (lp, from in_lp); elsewhere the load takes current from one device, so both
    need only conduct.
    """
    window = iq_window(lp)
    values = {"v(out)": v_out, "v(inp)": v_in, "i(vsso)": i_sink, "i(vddo)": i_source}
    missing = [name for name, value in values.items() if value is None or value != value]
    if missing:
        return [f"{name} is missing" for name in missing]
    faults = []
    if abs(v_out - v_in) > VOS_LIMIT_V:
        faults.append(f"v(out) - v(inp) = {1e3 * (v_out - v_in):.1f} mV, beyond {1e3 * VOS_LIMIT_V:.0f} mV")
    if idle and not window[0] <= i_sink <= window[1]:
        range_name = "the LP window" if lp else "the 1 kOhm window"
        faults.append(f"i(vsso) = {1e6 * i_sink:.1f} uA, outside {1e6 * window[0]:.0f} to {1e6 * window[1]:.0f} uA, {range_name}")
    for name, current in (("i(vsso)", i_sink), ("-i(vddo)", i_source)):
        if current < CONDUCTING_A:
            faults.append(f"{name} = {1e6 * current:.2f} uA: an output device is cut off")
    return faults
