test mode: replica current at the test pin against the output nmos current

.include ../spice/ale_output_driver.spice
.include common.inc

vin inx 0 {vdd/2}
rin inx inp 1k
vpd pdx 0 0
rpd pdx pd 1k
* test mode for 20 us, then normal mode for 20 us
vtest testx 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
rtest testx test 1k

xdut inp out out tpin ibias pd test vdd vss vddo vsso ale_output_driver

.tran 10n 40u

.control
set num_threads=1
run
* vtpin sources the current that flows into the pin
let itest = -i(vtpin)
let imn = i(vsso) - itest
meas tran itest_a avg itest from=18u to=20u
meas tran imn_a avg imn from=18u to=20u
meas tran nrep_v avg v(xdut.nrep) from=18u to=20u
meas tran leak avg itest from=38u to=40u
let itest_ua = itest_a * 1e6
let iq_ua = imn_a * 1e6
let err_pct = abs(50 * itest_a - imn_a) / imn_a * 100
let tpin_leak_na = leak * 1e9
print itest_ua iq_ua err_pct tpin_leak_na
.endc

.end
