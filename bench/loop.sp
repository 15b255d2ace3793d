unity-gain loop of the driver at five input levels, broken by series voltage injection

.include ../spice/ale_output_driver.spice
.include common.inc

vin inx 0 {vdd/2}
rin inx inp 1k
vpd pdx 0 0
rpd pdx pd 1k
vtest testx 0 0
rtest testx test 1k

* injection in the feedback wire: the dc loop stays closed
vinject inn out dc 0 ac 1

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
  ac dec 40 1 1g
  write loop_ac{$n}.raw v(out) v(inn)
end
.endc

.end
