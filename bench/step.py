from figures import emit, refuse, run_folder, waves
from measure import settling_time, window_mean

BAND_V = 1e-3
FINAL_TOLERANCE_V = 10e-3
HOLD_S = 10e-6
EDGES = (("rise", 10e-6, 1.3), ("fall", 20e-6, 0.3))

record = waves(run_folder(), "step.raw")
t, v_out = record["time"], record["v(out)"]
faults = []
for name, edge, level in EDGES:
    stop = min(edge + HOLD_S, t[-1])
    final = window_mean(t, v_out, stop - 1e-6, stop)
    emit(f"{name}_final_v", final)
    if abs(final - level) > FINAL_TOLERANCE_V:
        faults.append(f"{name}: final value {final:.4f} V is {1e3 * (final - level):.1f} mV from the input {level} V")
        continue
    hold = t <= stop
    emit(f"{name}_us", 1e6 * settling_time(t[hold], v_out[hold], edge, BAND_V, final=final))

# slew between 20 % and 80 % of the rising step
low, high = 0.3 + 0.2 * 1.0, 0.3 + 0.8 * 1.0
after = (t > EDGES[0][1]) & (t < EDGES[1][1])
times = t[after]
values = v_out[after]
t_low = times[(values >= low).argmax()]
t_high = times[(values >= high).argmax()]
if t_high > t_low:
    emit("slew_vus", 1e-6 * (high - low) / (t_high - t_low))
if faults:
    refuse(faults)
