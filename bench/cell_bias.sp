aod_bias alone: the vbp line's current, read by a copy of its diode, lp low

.include ../spice/aod_bias.spice

.param lp=0
vdd vdd 0 {vdd}
vss vss 0 0

* 10 uA bias through 1 kOhm, power-down low and the load-range pin through 1 kOhm, as the driver's
* benches give them (common.inc)
iib 0 ibx dc 10u
rib ibx ibias 1k
vpd pdx 0 0
rpd pdx pd 1k
vlp lpx 0 {lp * vdd}
rlp lpx lp 1k
* gn, the output nmos's gate, at the level that the whole driver gives it at tt with its input at
* mid-supply
vgn gn 0 0.44

xdut ibias pd pdb lp lpb vbn vbp vbpt vcn vcp gn vlim vdd vss aod_bias

* the line as a copy reads it: the diode's own fingers (four of 16 by 2 um), source and well on vdd,
* drain held at mid-supply, near where the summing sources' and the stacks' drains sit
xcopy cd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 m=4
vcd cd 0 {vdd/2}

.tran 10n 10u

.control
set num_threads=1
* a failed meas keeps its old value and a window past the end of the run reads 0:
* every figure starts from a sentinel and is printed only when the run reached its window
let bad = 1e30
run
let tend = time[length(time) - 1]
* the copy's drain current flows into vcd's positive end
let icopy = i(vcd)
let vsg = v(vdd) - v(vbp)
let icopy_a = bad
let vsg_a = bad
meas tran icopy_a avg icopy from=8u to=10u
meas tran vsg_a avg vsg from=8u to=10u
let ok = (tend gt 9.99u) and (icopy_a lt bad) and (vsg_a lt bad)
if ok
  let vbp_ua = icopy_a * 1e6
  let vbp_vsg_v = vsg_a
  print vbp_ua vbp_vsg_v
else
  echo "vbp line current not measured"
end
.endc

.end
