idle and power-down supply current of the driver

.include ../spice/ale_output_driver.spice
.include common.inc

vin inx 0 {vdd/2}
rin inx inp 1k
* power-down from 30 us to the end: 100 us, four times what the leakage at fs and 85 C needs
* to settle within 0.4 % of its value after 2 ms
vpd pdx 0 pwl(0 0 30u 0 30.001u {vdd})
rpd pdx pd 1k
vtest testx 0 0
rtest testx test 1k

xdut inp out out tpin ibias pd test lp vdd vss vddo vsso ale_output_driver

.tran 10n 130u

.control
set num_threads=1
* a failed meas keeps its old value and a window past the end of the run reads 0:
* every figure starts from a sentinel and is printed only when the run reached its window
let bad = 1e30
run
let tend = time[length(time) - 1]
* the supply current is VDD plus VDDO alone. IBIAS's own current enters at its pin from the bias
* source, runs through the reference diode to VSS and is stated apart as ibias_pd_ua
let isupply = -(i(vdd) + i(vddo))
let ibias_in = (v(ibx) - v(ibias)) / 1k
let idd_a = bad
let iq_a = bad
let ipd_early = bad
let ipd_a = bad
let out_pd_a = bad
let ibias_pd_a = bad
meas tran idd_a avg isupply from=25u to=30u
meas tran iq_a avg i(vsso) from=25u to=30u
meas tran ipd_early avg isupply from=105u to=110u
meas tran ipd_a avg isupply from=125u to=130u
meas tran out_pd_a avg v(out) from=125u to=130u
meas tran ibias_pd_a avg ibias_in from=125u to=130u
let done = tend gt 129.99u
if done and (idd_a lt bad) and (iq_a lt bad)
  let idd_ua = idd_a * 1e6
  let iq_ua = iq_a * 1e6
  print idd_ua iq_ua
else
  echo "idle figures not measured"
end
* the power-down figure counts only once it has settled: its last two windows, 20 us apart,
* agree within 10 nA, a hundredth of the pd_current row's 1 uA
let ok_pd = done and (ipd_early lt bad) and (ipd_a lt bad) and (out_pd_a lt bad) and (ibias_pd_a lt bad)
if ok_pd
  let ipd_drift_na = (ipd_early - ipd_a) * 1e9
  print ipd_drift_na
  if abs(ipd_drift_na) le 10
    let ipd_ua = ipd_a * 1e6
    let out_pd_v = out_pd_a
    let ibias_pd_ua = ibias_pd_a * 1e6
    print ipd_ua out_pd_v ibias_pd_ua
  else
    echo "power-down current still moving: not settled"
  end
else
  echo "power-down figures not measured"
end
.endc

.end
