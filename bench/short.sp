output short-circuit current: OUT through 1 Ohm to each rail with the input at the opposite rail

.include ../spice/ale_output_driver.spice

* supplies, bias and tester pin as in common.inc. the 1 kOhm load to mid-supply is left out:
* with OUT held at a rail it would add or take 0.8 to 1 mA at the output node and blur the
* driver's own current, so the short is the only load
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vss vss 0 0
vsso vsso 0 0
iib 0 ibx dc 10u
rib ibx ibias 1k
vtpin tpin 0 {vdd/2}
* load-range pin through 1 kOhm, low unless a row sets lp
.param lp=0
vlp lpx 0 {lp * vdd}
rlp lpx lp 1k

* mid-supply, then the input's own rail at 1 us with a 1 ns edge
vin inx 0 pwl(0 {vdd/2} 1u {vdd/2} 1.001u 0)
rin inx inp 1k
vpd pdx 0 0
rpd pdx pd 1k
vtest testx 0 0
rtest testx test 1k

* the short: 1 Ohm from OUT to a rail of its own, whose source reads the current
rshort out sh 1
vshort sh 0 {vdd}

xdut inp out out tpin ibias pd test lp vdd vss vddo vsso ale_output_driver

.tran 10n 20u

.control
set num_threads=1
* a failed meas keeps its old value and a window past the end of a run reads 0: each figure
* starts from a sentinel and is printed only when its run reached the end of the window
let bad = 1e30
set wfrom = 18u
set wto = 20u

* (a) input at VSS, OUT through 1 Ohm to VDD: current into the short, out of vshort's + node
run
let tend = time[length(time) - 1]
let isink = -i(vshort)
let sink_a = bad
meas tran sink_a avg isink from=$wfrom to=$wto
let ok_sink = (tend gt $wto - 10n) and (sink_a lt bad)
set sink = "$&sink_a"
set oks = "$&ok_sink"

* (b) input at VDD, OUT through 1 Ohm to VSS: current out of the driver into the short
let vsup = v(vdd)[0]
let vhalf = vsup / 2
set vsup = "$&vsup"
set vhalf = "$&vhalf"
alter @vin[pwl] = [ 0 $vhalf 1u $vhalf 1.001u $vsup ]
alter vshort dc = 0
tran 10n 20u
let tend = time[length(time) - 1]
let isrc = i(vshort)
let src_a = bad
meas tran src_a avg isrc from=$wfrom to=$wto
let ok_src = (tend gt $wto - 10n) and (src_a lt bad)

let sink_a = $sink
let ok_sink = $oks
if ok_sink
  let sink_ma = sink_a * 1e3
  print sink_ma
else
  echo "sink current not measured"
end
if ok_src
  let source_ma = src_a * 1e3
  print source_ma
else
  echo "source current not measured"
end
if ok_sink and ok_src
  let short_ma = sink_ma
  if source_ma gt sink_ma
    let short_ma = source_ma
  end
  print short_ma
end
.endc

.end
