test mode: replica current at the test pin against the output nmos current

.include ../spice/ale_output_driver.spice
.include common.inc

vin inx 0 {vdd/2}
rin inx inp 1k
vpd pdx 0 0
rpd pdx pd 1k
* test mode throughout; the pin's leakage with TEST low is bench/tpinleak.sp's
vtest testx 0 {vdd}
rtest testx test 1k

xdut inp out out tpin ibias pd test lp vdd vss vddo vsso ale_output_driver

.tran 10n 10u

.control
set num_threads=1
* a failed meas keeps its old value and a window past the end of the run reads 0:
* every figure starts from a sentinel and is printed only when the run reached its window
let bad = 1e30

* test mode, pin at mid-supply
run
let vsup = v(vdd)[0]
set vsup = "$&vsup"
let tend = time[length(time) - 1]
* vtpin sources the current that flows into the pin
let itest = -i(vtpin)
let imn = i(vsso) - itest
let itest_a = bad
let imn_a = bad
let nrep_a = bad
meas tran itest_a avg itest from=8u to=10u
meas tran imn_a avg imn from=8u to=10u
meas tran nrep_a avg v(xdut.nrep) from=8u to=10u
* the replica's ratio follows the load range, taken from the run's own lp pin: 1:50 outside lp,
* 1:17 in lp (2 replica fingers against the 34 active mn fingers). lp is the pin above half of vdd;
* a pin between 20 % and 80 % of vdd is neither level and gives no test-mode figure
let lpin_a = bad
let rail_a = bad
meas tran lpin_a avg v(lp) from=8u to=10u
meas tran rail_a avg v(vdd) from=8u to=10u
let ok_mode = (lpin_a lt bad) and (rail_a lt bad) and (rail_a gt 0)
let ratio = 0
if ok_mode
  let share = lpin_a / rail_a
  if share gt 0.8
    let ratio = 17
  end
  if share lt 0.2
    let ratio = 50
  end
end
if ratio eq 0
  echo "lp pin neither low nor high: the replica's ratio is unknown"
end
let done = tend gt 9.99u
let ok_test = done and (itest_a lt bad) and (imn_a lt bad) and (nrep_a lt bad) and (ratio gt 0)
if ok_test
  let itest_ua = itest_a * 1e6
  let iq_ua = imn_a * 1e6
  let err_pct = abs(ratio * itest_a - imn_a) / imn_a * 100
  let tpin_iq_ua = ratio * itest_a * 1e6
  let nrep_v = nrep_a
  let replica_ratio = ratio
  print itest_ua iq_ua err_pct tpin_iq_ua nrep_v replica_ratio
else
  echo "test-mode figures not measured"
end
.endc

.end
