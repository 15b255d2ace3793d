import re

from figures import emit, refuse, run_folder, waves
from measure import break_response, iq_window, margins, point_faults, run_in_lp, worst

VOS_LIMIT_MV = 8
PM_LIMIT_DEG = 45
NAMES = ("lo", "mid", "hi")

folder = run_folder()
log = (folder / "run.log").read_text()
found = re.findall(r"(?m)^iq_ua\s*=\s*(\S+)", log)
if len(found) != 1:
    raise SystemExit(f"run.log holds {len(found)} iq_ua lines, expected one")
iq_ua = float(found[0])

points = [waves(folder, f"mc_op{n}.raw") for n in range(len(NAMES))]
# the load range from the run's own LP pin, the same at every level: the Iq window follows it
try:
    modes = {run_in_lp(point, f"mc_op{n}.raw") for n, point in enumerate(points)}
except ValueError as exc:
    refuse([str(exc)])
if len(modes) != 1:
    refuse(["the LP pin changes level between the operating points"])
lp = modes.pop()
low_a, high_a = iq_window(lp)

passed = low_a <= 1e-6 * iq_ua <= high_a
margins_deg = []
for n, name in enumerate(NAMES):
    point = points[n]
    v_out, v_in, i_sink, i_source = (float(point[key][0]) for key in ("v(out)", "v(inp)", "i(vsso)", "i(vddo)"))
    vos_mv = 1e3 * (v_out - v_in)
    emit(f"vos_{name}_mv", vos_mv)
    emit(f"isink_{name}_ua", 1e6 * i_sink)
    # a sample whose point is off is a failed sample, not a missing one
    faults = point_faults(v_out, v_in, i_sink, -i_source, idle=False, lp=lp)
    for fault in faults:
        print(f"sample fault at {name}: {fault}")
    # the return ratio by double injection, as the loop bench reads it
    try:
        loop = margins(*break_response(lambda name: waves(folder, name), "mc", n))
    except ValueError as exc:
        refuse([f"{name}: {exc}"])
    margins_deg.append(loop["pm_deg"])
    passed = passed and not faults and abs(vos_mv) <= VOS_LIMIT_MV and loop["pm_deg"] >= PM_LIMIT_DEG
emit("pm_deg", worst(margins_deg, "min")[1])
emit("pass", int(passed))
