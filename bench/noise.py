import numpy as np

from figures import emit, refuse, run_folder, waves
from measure import headroom, margins, point_faults, probe_faults, run_in_lp, worst

SPOT_HZ = 10e3
LOW_INPUT_V = 0.3
# the deck's headroom probes and the summing-mirror devices (drain, gate, source) whose fingers each must copy
PROBES = {"xpl": ("aod_summing", "DPM", "BL", "SML"), "xpr": ("aod_summing", "DPP", "BL", "SMR")}
# a probe held at its device's terminals reads that device's vds
VDS_AGREE_V = 1e-3

folder = run_folder()
point = waves(folder, "noise_op.raw")
v_out, v_in, i_sink, i_source = (float(point[name][0]) for name in ("v(out)", "v(inp)", "i(vsso)", "i(vddo)"))
emit("vos_mv", 1e3 * (v_out - v_in))
emit("iq_ua", 1e6 * i_sink)
# the load range from the run's own LP pin: the idle point's quiescent window follows it
try:
    lp = run_in_lp(point, "noise_op.raw")
except ValueError as exc:
    refuse([str(exc)])
faults = point_faults(v_out, v_in, i_sink, -i_source, idle=True, lp=lp)
if faults:
    refuse(faults)
spectrum = waves(folder, "noise.raw")
f = spectrum["frequency"]
if not f[0] <= SPOT_HZ <= f[-1]:
    raise SystemExit(f"the noise run does not reach {SPOT_HZ:g} Hz")
density = np.exp(np.interp(np.log(SPOT_HZ), np.log(f), np.log(spectrum["inoise_spectrum"])))
emit("en_nv", 1e9 * density)

# 0.3 V input: the loop gain at that point (the loop bench's a00_db is the same level; its a0_db is
# the lowest of five) and the summing mirror's vds - vdsat, the worse of its two devices
low = waves(folder, "noise_lo_op.raw")
v_out, v_in, i_sink, i_source = (float(low[name][0]) for name in ("v(out)", "v(inp)", "i(vsso)", "i(vddo)"))
try:
    lp = run_in_lp(low, "noise_lo_op.raw")
except ValueError as exc:
    refuse([str(exc)])
faults = [f"at {v_in:.3f} V: {fault}" for fault in point_faults(v_out, v_in, i_sink, -i_source, idle=False, lp=lp)]
if abs(v_in - LOW_INPUT_V) > 1e-6:
    faults.append(f"the second operating point is at {v_in:.4f} V, not {LOW_INPUT_V} V")
for name in ("run.sp", "cells.spice"):
    if not (folder / name).is_file():
        faults.append(f"no {name} in the run folder: the headroom probes cannot be checked")
if not faults:
    faults += probe_faults((folder / "run.sp").read_text(), (folder / "cells.spice").read_text(), PROBES)
for side in ("l", "r"):
    if not abs(float(low[f"vds_{side}"][0]) - float(low[f"vds_p{side}"][0])) <= VDS_AGREE_V:
        faults.append(f"probe xp{side} reads vds {float(low[f'vds_p{side}'][0]):.4f} V against the mirror's {float(low[f'vds_{side}'][0]):.4f} V")
if faults:
    refuse(faults)
response = waves(folder, "noise_lo_ac.raw")
emit("a0_lo_db", margins(response["frequency"], -response["v(out)"] / response["v(inn)"])["a0_db"])
sides = [1e3 * headroom(low[f"vds_{side}"][0], low[f"vdsat_{side}"][0]) for side in ("l", "r")]
emit("mirror_hr_l_mv", sides[0])
emit("mirror_hr_r_mv", sides[1])
emit("mirror_hr_lo_mv", worst(sides, "min")[1])
