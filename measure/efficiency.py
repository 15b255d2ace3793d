from ._series import integral, number, record


def efficiency(t, v_load, i_supply, vdd, v_mid, r_load):
    """Load power over supply power, a fraction, time-averaged over the record.

    Supply power is vdd times the mean current drawn from vdd (positive: pass -i(vdd)); the mid-supply return is free,
    so ideal class B gives (pi/4)(2Vo/Vdd) and a class-A push-pull idling at vdd/(4 r_load) gives (1/2)(2Vo/Vdd)^2.
    """
    t, v_load, i_supply = record(t, v_load, i_supply)
    vdd = number(vdd, "vdd")
    v_mid = number(v_mid, "v_mid")
    r_load = number(r_load, "r_load")
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, got {vdd}")
    if r_load <= 0:
        raise ValueError(f"r_load must be positive, got {r_load}")
    span = t[-1] - t[0]
    load_power = integral(t, (v_load - v_mid) ** 2 / r_load) / span
    supply_power = vdd * integral(t, i_supply) / span
    if supply_power == 0:
        raise ValueError("supply power is zero")
    if supply_power < 0:
        raise ValueError(
            f"supply power is negative ({supply_power:.6g} W): i_supply must be the current drawn from the supply"
        )
    return load_power / supply_power
