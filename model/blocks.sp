block runs of the driver for its model: idle supply currents, output stage against load current, offset against common mode

.include ../spice/ale_output_driver.spice
.include ../bench/common.inc

* idle for 20 us, then down to 50 mV above VSS, up to 50 mV below VDD and down again, slowly
* enough (1.7 V/ms) that the loop's lag stays under 0.1 mV; the model averages the two ways
vin inx 0 pwl(0 {vdd/2} 20u {vdd/2} 520u 0.05 1520u {vdd-0.05} 2520u 0.05)
rin inx inp 1k
vpd pdx 0 0
rpd pdx pd 1k
vtest testx 0 0
rtest testx test 1k

xdut inp out out tpin ibias pd test lp vdd vss vddo vsso ale_output_driver

.control
set num_threads=1

* idle currents, then output devices and gates against the load current
tran 100n 2520u 0 1u
write model_ramp.raw v(inp) v(out) i(vdd) i(vddo) i(vsso) v(xdut.gp) v(xdut.gn)

* input offset against common mode, load resistor lifted
alter rload 1e12
tran 100n 2520u 0 1u
write model_offset.raw v(inp) v(out)
.endc

.end
