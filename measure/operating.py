VOS_LIMIT_V = 20e-3
IQ_RANGE_A = (40e-6, 250e-6)
CONDUCTING_A = 1e-6


def point_faults(v_out, v_in, i_sink, i_source, idle):
    """Reasons why an operating point is not the amplifier's working point; empty when it is.

    i_sink is I(VSSO) and i_source is -I(VDDO), both positive when the output devices conduct.
    At idle (input at mid-supply, no load current) I(VSSO) must lie in the quiescent window;
    elsewhere the load takes current from one device, so both need only conduct.
    """
    values = {"v(out)": v_out, "v(inp)": v_in, "i(vsso)": i_sink, "i(vddo)": i_source}
    missing = [name for name, value in values.items() if value is None or value != value]
    if missing:
        return [f"{name} is missing" for name in missing]
    faults = []
    if abs(v_out - v_in) > VOS_LIMIT_V:
        faults.append(f"v(out) - v(inp) = {1e3 * (v_out - v_in):.1f} mV, beyond {1e3 * VOS_LIMIT_V:.0f} mV")
    if idle and not IQ_RANGE_A[0] <= i_sink <= IQ_RANGE_A[1]:
        faults.append(f"i(vsso) = {1e6 * i_sink:.1f} uA, outside {1e6 * IQ_RANGE_A[0]:.0f} to {1e6 * IQ_RANGE_A[1]:.0f} uA")
    for name, current in (("i(vsso)", i_sink), ("-i(vddo)", i_source)):
        if current < CONDUCTING_A:
            faults.append(f"{name} = {1e6 * current:.2f} uA: an output device is cut off")
    return faults
