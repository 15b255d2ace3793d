whole driver following a seeded 16-pixel video staircase

.include ../spice/ale_output_driver.spice
.include common.inc

* pixel levels from bench/staircase.py (seed 2026), 2 us a pixel, 1 ns edges
.include staircase.inc
rin inx inp 1k
vpd pdx 0 0
rpd pdx pd 1k
vtest testx 0 0
rtest testx test 1k

xdut inp out out tpin ibias pd test lp vdd vss vddo vsso ale_output_driver

.tran 5n 36u 0 5n

.control
set num_threads=1
run
write func.raw v(inx) v(out)
.endc

.end
