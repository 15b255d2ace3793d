from figures import emit, run_folder, waves
from measure import harmonics, thd_dbc

F0_HZ = 10e3
PERIODS = 2

record = waves(run_folder(), "thd.raw")
t, v_out = record["time"], record["v(out)"]
amplitudes = harmonics(t, v_out, F0_HZ, PERIODS)
emit("fundamental_v", amplitudes[0])
for order in (2, 3):
    emit(f"h{order}_dbc", thd_dbc(t, v_out, F0_HZ, PERIODS, harmonics=[order]))
emit("thd_dbc", thd_dbc(t, v_out, F0_HZ, PERIODS))
