idle and power-down supply current of the driver

.include ../spice/ale_output_driver.spice
.include common.inc

vin inx 0 {vdd/2}
rin inx inp 1k
vpd pdx 0 pwl(0 0 30u 0 30.001u {vdd})
rpd pdx pd 1k
vtest testx 0 0
rtest testx test 1k

xdut inp out out tpin ibias pd test vdd vss vddo vsso ale_output_driver

.tran 10n 60u

.control
set num_threads=1
run
let isupply = -(i(vdd) + i(vddo))
meas tran idd avg isupply from=25u to=30u
meas tran iq avg i(vsso) from=25u to=30u
meas tran ipd avg isupply from=55u to=60u
meas tran out_pd_v avg v(out) from=55u to=60u
let idd_ua = idd * 1e6
let iq_ua = iq * 1e6
let ipd_ua = ipd * 1e6
print idd_ua iq_ua ipd_ua
.endc

.end
