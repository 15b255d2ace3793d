test-pin leakage with TEST low: the pin held at mid-supply, at VSS and at VDD

.include ../spice/ale_output_driver.spice
.include common.inc

vin inx 0 {vdd/2}
rin inx inp 1k
vpd pdx 0 0
rpd pdx pd 1k
* test low throughout
vtest testx 0 0
rtest testx test 1k

xdut inp out out tpin ibias pd test lp vdd vss vddo vsso ale_output_driver

.tran 10n 20u

.control
set num_threads=1
* a failed meas keeps its old value and a window past the end of the run reads 0:
* every figure starts from a sentinel and is printed only when the run reached its window
let bad = 1e30

* the pin at mid-supply (common.inc's vtpin), then at each rail; 20 us each
run
let vsup = v(vdd)[0]
set vsup = "$&vsup"
let tend = time[length(time) - 1]
* vtpin sources the current that flows into the pin
let ileak = -i(vtpin)
let lmid_a = bad
meas tran lmid_a avg ileak from=18u to=20u
let ok_mid = (tend gt 19.99u) and (lmid_a lt bad)
set lmid = "$&lmid_a"
set okm = "$&ok_mid"

alter vtpin dc = 0
tran 10n 20u
let tend = time[length(time) - 1]
let ileak = -i(vtpin)
let lvss_a = bad
meas tran lvss_a avg ileak from=18u to=20u
let ok_vss = (tend gt 19.99u) and (lvss_a lt bad)
set lvss = "$&lvss_a"
set oks = "$&ok_vss"

alter vtpin dc = $vsup
tran 10n 20u
let tend = time[length(time) - 1]
let ileak = -i(vtpin)
let lvdd_a = bad
meas tran lvdd_a avg ileak from=18u to=20u
let ok_vdd = (tend gt 19.99u) and (lvdd_a lt bad)

let lmid = $lmid
let lvss = $lvss
let lvdd = lvdd_a
let okm = $okm
let oks = $oks
if okm
  let tpin_leak_mid_na = lmid * 1e9
  print tpin_leak_mid_na
end
if oks
  let tpin_leak_vss_na = lvss * 1e9
  print tpin_leak_vss_na
end
if ok_vdd
  let tpin_leak_vdd_na = lvdd * 1e9
  print tpin_leak_vdd_na
end
if okm and oks and ok_vdd
  let worst = abs(lmid)
  if abs(lvss) gt worst
    let worst = abs(lvss)
  end
  if abs(lvdd) gt worst
    let worst = abs(lvdd)
  end
  let tpin_leak_na = worst * 1e9
  print tpin_leak_na
else
  echo "test-pin leakage not measured at every pin level"
end
.endc

.end
