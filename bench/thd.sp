harmonic distortion of the driver at 1.0 Vpp about mid-supply, 10 kHz, unity gain

.include ../spice/ale_output_driver.spice
.include common.inc

vin inx 0 sin({vdd/2} 0.5 10k)
rin inx inp 1k
vpd pdx 0 0
rpd pdx pd 1k
vtest testx 0 0
rtest testx test 1k

xdut inp out out tpin ibias pd test lp vdd vss vddo vsso ale_output_driver

* tolerances proven by tests/test_thd_floor.py on a linear network
.options reltol=1e-5
* 50 us to settle, two periods measured
.tran 50n 250u 40u 50n

.control
set num_threads=1
run
write thd.raw v(out)
.endc

.end
