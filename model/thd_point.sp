harmonic distortion of the driver at one amplitude and frequency, unity gain, for the sweeps

.include ../spice/ale_output_driver.spice
.include ../bench/common.inc

vin inx 0 sin({vdd/2} ${amplitude} ${frequency})
rin inx inp 1k
vpd pdx 0 0
rpd pdx pd 1k
vtest testx 0 0
rtest testx test 1k

xdut inp out out tpin ibias pd test lp vdd vss vddo vsso ale_output_driver

* the thd bench's tolerances and its period to settle; four periods measured here
.options reltol=1e-5
.tran ${step} ${stop} ${start} ${step}

.control
set num_threads=1
run
write thd.raw v(out)
.endc

.end
