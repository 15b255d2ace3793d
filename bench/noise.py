import numpy as np

from figures import emit, refuse, run_folder, waves
from measure import point_faults

SPOT_HZ = 10e3

folder = run_folder()
point = waves(folder, "noise_op.raw")
v_out, v_in, i_sink, i_source = (float(point[name][0]) for name in ("v(out)", "v(inp)", "i(vsso)", "i(vddo)"))
emit("vos_mv", 1e3 * (v_out - v_in))
emit("iq_ua", 1e6 * i_sink)
faults = point_faults(v_out, v_in, i_sink, -i_source, idle=True)
if faults:
    refuse(faults)
spectrum = waves(folder, "noise.raw")
f = spectrum["frequency"]
if not f[0] <= SPOT_HZ <= f[-1]:
    raise SystemExit(f"the noise run does not reach {SPOT_HZ:g} Hz")
density = np.exp(np.interp(np.log(SPOT_HZ), np.log(f), np.log(spectrum["inoise_spectrum"])))
emit("en_nv", 1e9 * density)
