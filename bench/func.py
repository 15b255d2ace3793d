import numpy as np

from figures import emit, run_folder, waves
from staircase import EDGE_S, PIXEL_S, PIXELS, START_S, levels

record = waves(run_folder(), "func.raw")
t, v_in, v_out = record["time"], record["v(inx)"], record["v(out)"]
if t[-1] < START_S + PIXELS * PIXEL_S:
    raise SystemExit(f"record ends at {t[-1]:.3g} s, before the last pixel")
ends = START_S + (np.arange(PIXELS) + 1) * PIXEL_S - EDGE_S
errors = np.interp(ends, t, v_out) - np.array(levels())
inputs = np.interp(ends, t, v_in) - np.array(levels())
if np.max(np.abs(inputs)) > 1e-6:
    raise SystemExit("the source does not hold the levels of bench/staircase.py")
for n, error in enumerate(errors):
    emit(f"pixel{n}_mv", 1e3 * error)
emit("err_mv", 1e3 * np.max(np.abs(errors)))
