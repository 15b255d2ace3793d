aod_test alone: test-pin leakage with TEST low, the pin held at VSS and at VDD, NREP at mid-supply

.include ../spice/aod_test.spice

vdd vdd 0 {vdd}
vss vss 0 0
* test low throughout, through 1 kOhm as the driver's benches drive it
vtest testx 0 0
rtest testx test 1k
* the replica's drain at mid-supply, the pin at one rail, then at the other
vnrep nrep 0 {vdd/2}
vtpin tpin 0 0

xdut test nrep tpin vdd vss aod_test

.tran 10n 2u

.control
set num_threads=1
* a failed meas keeps its old value and a window past the end of the run reads 0:
* every figure starts from a sentinel and is printed only when the run reached its window
let bad = 1e30

* the pin at vss
run
let vsup = v(vdd)[0]
set vsup = "$&vsup"
let tend = time[length(time) - 1]
* vtpin sources the current that flows into the pin
let ileak = -i(vtpin)
let lvss_a = bad
meas tran lvss_a avg ileak from=1.5u to=2u
let ok_vss = (tend gt 1.99u) and (lvss_a lt bad)
set lvss = "$&lvss_a"
set oks = "$&ok_vss"

* the pin at vdd
alter vtpin dc = $vsup
tran 10n 2u
let tend = time[length(time) - 1]
let ileak = -i(vtpin)
let lvdd_a = bad
meas tran lvdd_a avg ileak from=1.5u to=2u
let ok_vdd = (tend gt 1.99u) and (lvdd_a lt bad)

let lvss = $lvss
let oks = $oks
if oks
  let tpin_leak_vss_na = lvss * 1e9
  print tpin_leak_vss_na
end
if ok_vdd
  let tpin_leak_vdd_na = lvdd_a * 1e9
  print tpin_leak_vdd_na
end
if oks and ok_vdd
  let worst = abs(lvss)
  if abs(lvdd_a) gt worst
    let worst = abs(lvdd_a)
  end
  let tpin_leak_na = worst * 1e9
  print tpin_leak_na
else
  echo "test-pin leakage not measured at both pin levels"
end
.endc

.end
