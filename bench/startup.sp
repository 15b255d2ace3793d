start-up of the driver: release of power-down, a supply ramp, and the bias arriving last

.include ../spice/ale_output_driver.spice

* every copy: input at 0.5 V, 10 uA bias, load to mid-supply, tester pin at mid-supply, the load
* range through 1 kOhm. the specification's row takes these defaults, the lp row sets lp, 10 kOhm
* and 10 pF through its 'at'
.param lp=0 rload=1k cload=30p
vmid mid 0 {vdd/2}
vtpin tpin 0 {vdd/2}
vin inx 0 0.5

* power-down released at 10 us, supplies steady
vdd_a vdd_a 0 {vdd}
vddo_a vddo_a 0 {vdd}
vss_a vss_a 0 0
vsso_a vsso_a 0 0
iib_a 0 ibx_a dc 10u
rib_a ibx_a ibias_a 1k
rin_a inx inp_a 1k
vpd_a pdx_a 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
rpd_a pdx_a pd_a 1k
vtest_a testx_a 0 0
rtest_a testx_a test_a 1k
rload_a out_a mid {rload}
cload_a out_a mid {cload}
vlp_a lpx_a 0 {lp * vdd}
rlp_a lpx_a lp_a 1k
xpd inp_a out_a out_a tpin ibias_a pd_a test_a lp_a vdd_a vss_a vddo_a vsso_a ale_output_driver

* supplies ramped from 0 to vdd over 10 us, power-down low
vdd_b vdd_b 0 pwl(0 0 10u {vdd})
vddo_b vddo_b 0 pwl(0 0 10u {vdd})
vss_b vss_b 0 0
vsso_b vsso_b 0 0
iib_b 0 ibx_b dc 10u
rib_b ibx_b ibias_b 1k
rin_b inx inp_b 1k
vpd_b pdx_b 0 0
rpd_b pdx_b pd_b 1k
vtest_b testx_b 0 0
rtest_b testx_b test_b 1k
rload_b out_b mid {rload}
cload_b out_b mid {cload}
* the load-range pin follows the ramped supply
vlp_b lpx_b 0 pwl(0 0 10u {lp * vdd})
rlp_b lpx_b lp_b 1k
xramp inp_b out_b out_b tpin ibias_b pd_b test_b lp_b vdd_b vss_b vddo_b vsso_b ale_output_driver

* supplies steady, power-down low, the bias arriving at 10 us.
* the driver needs ibias whenever pd is low; until it comes leakage drives the gates
vdd_c vdd_c 0 {vdd}
vddo_c vddo_c 0 {vdd}
vss_c vss_c 0 0
vsso_c vsso_c 0 0
iib_c 0 ibx_c pwl(0 0 10u 0 10.001u 10u)
vib_c ibx_c iby_c 0
rib_c iby_c ibias_c 1k
rin_c inx inp_c 1k
vpd_c pdx_c 0 0
rpd_c pdx_c pd_c 1k
vtest_c testx_c 0 0
rtest_c testx_c test_c 1k
rload_c out_c mid {rload}
cload_c out_c mid {cload}
vlp_c lpx_c 0 {lp * vdd}
rlp_c lpx_c lp_c 1k
xbias inp_c out_c out_c tpin ibias_c pd_c test_c lp_c vdd_c vss_c vddo_c vsso_c ale_output_driver

* gear integration: with the trapezoidal rule the supply currents rang from step to step after PD's
* release, +-1.8 uA about a steady 8.7 uA in LP at ss_cold 10 us later, and the current's settling
* read that ringing
.options method=gear
.tran 5n 40u 0 5n

.control
set num_threads=1
run
write startup.raw v(pd_a) v(inp_a) v(out_a) i(vsso_a) i(vddo_a) v(lp_a) v(vdd_a) v(vdd_b) v(inp_b) v(out_b) i(vsso_b) i(vddo_b) v(lp_b) i(vib_c) v(inp_c) v(out_c) i(vsso_c) i(vddo_c) v(lp_c) v(vdd_c)
.endc

.end
