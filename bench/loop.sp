unity-gain loop of the driver at five input levels, broken for double injection

.include ../spice/ale_output_driver.spice
.include common.inc
.include breakpoint.inc

vin inx 0 dc {vdd/2} ac 0
rin inx inp 1k
vpd pdx 0 0
rpd pdx pd 1k
vtest testx 0 0
rtest testx test 1k

xdut inp inn out tpin ibias pd test lp vdd vss vddo vsso ale_output_driver

.control
set num_threads=1
* the sky130 body networks leave the default operating point short of kcl by tens of uA
option reltol=1e-5 vntol=1e-10 abstol=1e-15 itl1=1000
op
let supply = v(vdd)
set supply = "$&supply"
foreach n 0 1 2 3 4
  let level = 0.3 + $n / 4 * ($supply - 0.6)
  alter vin dc = $&level
  op
* an operating point's scale is one of its nodes, v(vdd) here: a scale of its own keeps the
* written names unique, v(lp) and v(vdd) among them, which give the run's load range
  let point = 0
  setscale point
  write loop_op{$n}.raw v(inp) v(out) i(vsso) i(vddo) v(lp) v(vdd)

  * return ratio: voltage injection, then current injection
  alter vinject ac = 1
  ac dec 40 1 1g
  write loop_ac{$n}.raw v(out) v(inn)
  alter vinject ac = 0
  alter iinject ac = 1
  ac dec 40 1 1g
  write loop_aci{$n}.raw i(vinject)
  alter iinject ac = 0

  * the follower closed, driven at its input
  alter vin ac = 1
  ac dec 40 1 1g
  write loop_cl{$n}.raw v(out) v(inp)
  alter vin ac = 0
end
.endc

.end
