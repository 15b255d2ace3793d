thd floor of the simulator and the extractor on a linear network

* pure sine
vpure in_pure 0 sin(0.9 0.5 10k)
rpure in_pure out_pure 1k
cpure out_pure 0 1n

* sine with a planted third harmonic at 0.1 %
vfundamental in_sum 0 sin(0.9 0.5 10k)
vthird in_third in_sum sin(0 0.5m 30k)
rthird in_third out_third 1k
cthird out_third 0 1n

* gain of the same low-pass at the fundamental and the third
vgain in_gain 0 dc 0 ac 1
rgain in_gain out_gain 1k
cgain out_gain 0 1n

.options reltol=1e-5
* the last four of nine periods measured, saved from half a period before
.tran 50n 900u 450u 50n

.control
set num_threads=1
run
write thd_floor.raw v(out_pure) v(in_third) v(out_third)
ac lin 3 10k 30k
write thd_floor_ac.raw v(out_gain)
quit
.endc

.end
