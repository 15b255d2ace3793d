one mismatch sample of the driver: offset at three input levels, quiescent current, loop margins

.include ../spice/ale_output_driver.spice
.include common.inc
.include breakpoint.inc

vin inx 0 {vdd/2}
rin inx inp 1k
vpd pdx 0 0
rpd pdx pd 1k
vtest testx 0 0
rtest testx test 1k

xdut inp inn out tpin ibias pd test lp vdd vss vddo vsso ale_output_driver

.control
set num_threads=1
* idle current from a transient, input at mid-supply
tran 10n 10u
meas tran iq avg i(vsso) from=8u to=10u
meas tran rail avg v(vdd) from=8u to=10u
let iq_ua = iq * 1e6
print iq_ua
set supply = "$&rail"

* the sky130 body networks leave the default operating point short of kcl by tens of uA
option reltol=1e-5 vntol=1e-10 abstol=1e-15 itl1=1000

* 0.2 V, mid-supply and 0.2 V below the top rail
foreach n 0 1 2
  let level = 0.2 + $n / 2 * ($supply - 0.4)
  alter vin dc = $&level
  op
* an operating point's scale is one of its nodes, v(vdd) here: a scale of its own keeps the
* written names unique, v(lp) and v(vdd) among them, which give the run's load range
  let point = 0
  setscale point
  write mc_op{$n}.raw v(inp) v(out) i(vsso) i(vddo) v(lp) v(vdd)

  * return ratio: voltage injection, then current injection
  alter vinject ac = 1
  ac dec 40 1 1g
  write mc_ac{$n}.raw v(out) v(inn)
  alter vinject ac = 0
  alter iinject ac = 1
  ac dec 40 1 1g
  write mc_aci{$n}.raw i(vinject)
  alter iinject ac = 0
end
.endc

.end
