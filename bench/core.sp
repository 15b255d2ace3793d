output quiescent current of the whole driver, core cells as extracted

.include ../spice/ale_output_driver.spice
.include ../spice/aod_bias.spice
.include ../spice/aod_inpair.spice
.include ../spice/aod_summing.spice
.include ../spice/aod_test.spice
.include common.inc

vin inx 0 {vdd/2}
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
meas tran iq avg i(vsso) from=25u to=30u
let iq_ua = iq * 1e6
print iq_ua
.endc

.end
