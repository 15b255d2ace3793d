large-signal step response of the driver between 0.3 V and 1.3 V

.include ../spice/ale_output_driver.spice
.include common.inc

* 0.3 V to 1.3 V at 10 us, back at 20 us, 1 ns edges, each level held 10 us
vin inx 0 pwl(0 0.3 10u 0.3 10.001u 1.3 20u 1.3 20.001u 0.3 30u 0.3)
rin inx inp 1k
vpd pdx 0 0
rpd pdx pd 1k
vtest testx 0 0
rtest testx test 1k

xdut inp out out tpin ibias pd test lp vdd vss vddo vsso ale_output_driver

.tran 2n 30u 0 2n

.control
set num_threads=1
run
write step.raw v(inx) v(out)
.endc

.end
