output swing of the driver into its load with the input driven to each rail

.include ../spice/ale_output_driver.spice
.include common.inc

* mid-supply, then the bottom rail, then the top rail, 10 us each
vin inx 0 pwl(0 {vdd/2} 10u {vdd/2} 10.001u 0 20u 0 20.001u {vdd} 30u {vdd})
rin inx inp 1k
vpd pdx 0 0
rpd pdx pd 1k
vtest testx 0 0
rtest testx test 1k

xdut inp out out tpin ibias pd test lp vdd vss vddo vsso ale_output_driver

.tran 10n 30u

.control
set num_threads=1
run
meas tran out_low avg v(out) from=18u to=20u
meas tran out_high avg v(out) from=28u to=30u
meas tran gp_low_v avg v(xdut.gp) from=18u to=20u
meas tran gn_low_v avg v(xdut.gn) from=18u to=20u
meas tran gp_high_v avg v(xdut.gp) from=28u to=30u
meas tran gn_high_v avg v(xdut.gn) from=28u to=30u
meas tran rail avg v(vdd) from=28u to=30u
let low_mv = out_low * 1e3
let high_mv = (rail - out_high) * 1e3
print low_mv high_mv
.endc

.end
