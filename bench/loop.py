from figures import emit, refuse, run_folder, waves
from measure import margins, point_faults, run_in_lp, worst

LEVELS = 5
MID = 2

folder = run_folder()
results, faults = [], []
for n in range(LEVELS):
    point = waves(folder, f"loop_op{n}.raw")
    v_out, v_in, i_sink, i_source = (float(point[name][0]) for name in ("v(out)", "v(inp)", "i(vsso)", "i(vddo)"))
    i_source = -i_source
    # the load range from the run's own LP pin: the idle level's quiescent window follows it
    try:
        lp = run_in_lp(point, f"loop_op{n}.raw")
    except ValueError as exc:
        refuse([str(exc)])
    emit(f"level{n}_v", v_in)
    emit(f"vos{n}_mv", 1e3 * (v_out - v_in))
    emit(f"isink{n}_ua", 1e6 * i_sink)
    emit(f"isource{n}_ua", 1e6 * i_source)
    faults += [f"level {v_in:.3f} V: {fault}" for fault in point_faults(v_out, v_in, i_sink, i_source, idle=n == MID, lp=lp)]
    response = waves(folder, f"loop_ac{n}.raw")
    found = margins(response["frequency"], -response["v(out)"] / response["v(inn)"])
    emit(f"pm{n}_deg", found["pm_deg"])
    emit(f"ugf{n}_mhz", 1e-6 * found["ugf_hz"])
    emit(f"a0{n}_db", found["a0_db"])
    results.append(found)

if faults:
    refuse(faults)
emit("pm_deg", worst([r["pm_deg"] for r in results], "min")[1])
emit("ugf_mhz", 1e-6 * worst([r["ugf_hz"] for r in results], "min")[1])
emit("a0_db", worst([r["a0_db"] for r in results], "min")[1])
gain_margins = [r["gm_db"] for r in results if r["gm_db"] is not None]
if gain_margins:
    emit("gm_db", worst(gain_margins, "min")[1])
