from figures import emit, refuse, run_folder, waves
from measure import break_response, closed_response, margins, peaking, point_faults, run_in_lp, worst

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

    # margins of the return ratio by double injection, peaking of the follower itself
    try:
        found = margins(*break_response(lambda name: waves(folder, name), "loop", n))
        found.update(peaking(*closed_response(lambda name: waves(folder, name), "loop", n)))
    except ValueError as exc:
        refuse([f"level {v_in:.3f} V: {exc}"])
    emit(f"pm{n}_deg", found["pm_deg"])
    emit(f"ugf{n}_mhz", 1e-6 * found["ugf_hz"])
    emit(f"a0{n}_db", found["a0_db"])
    emit(f"gm{n}_db", found["gm_db"])
    emit(f"peak{n}_db", found["peak_db"])
    emit(f"peak{n}_mhz", 1e-6 * found["peak_hz"])
    results.append(found)

if faults:
    refuse(faults)
emit("pm_deg", worst([r["pm_deg"] for r in results], "min")[1])
emit("ugf_mhz", 1e-6 * worst([r["ugf_hz"] for r in results], "min")[1])
emit("a0_db", worst([r["a0_db"] for r in results], "min")[1])
emit("gm_db", worst([r["gm_db"] for r in results], "min")[1])
emit("peak_db", worst([r["peak_db"] for r in results], "max")[1])
