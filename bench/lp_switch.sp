mode change: LP toggled low, high, low with PD low; input at mid-supply, at 0.5 V, and TEST high

.include ../spice/ale_output_driver.spice

* the load of the lp range, 10 kOhm in parallel with 10 pF to mid-supply, in every copy; a row may
* set rload and cload through its 'at'
.param rload=10k cload=10p
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vss vss 0 0
vsso vsso 0 0
vmid mid 0 {vdd/2}
* the tester holds the test pin at mid-supply
vtpin tpin 0 {vdd/2}

* the load-range pin, 1 ns edges: low for 10 us, high for 20 us from 10 us, low again from 30 us
* for 20 us: each hold twice the row's 10 us. each copy takes it through its own 1 kOhm
vlp lpx 0 pwl(0 0 10u 0 10.001u {vdd} 30u {vdd} 30.001u 0 50u 0)

* copy a: input at mid-supply
vin_a inx_a 0 {vdd/2}
rin_a inx_a inp_a 1k
iib_a 0 ibx_a dc 10u
rib_a ibx_a ibias_a 1k
vpd_a pdx_a 0 0
rpd_a pdx_a pd_a 1k
vtest_a testx_a 0 0
rtest_a testx_a test_a 1k
rlp_a lpx lp_a 1k
rload_a out_a mid {rload}
cload_a out_a mid {cload}
xmid inp_a out_a out_a tpin ibias_a pd_a test_a lp_a vdd vss vddo vsso ale_output_driver

* copy b: input at 0.5 V, the output sourcing the load's current
vin_b inx_b 0 0.5
rin_b inx_b inp_b 1k
iib_b 0 ibx_b dc 10u
rib_b ibx_b ibias_b 1k
vpd_b pdx_b 0 0
rpd_b pdx_b pd_b 1k
vtest_b testx_b 0 0
rtest_b testx_b test_b 1k
rlp_b lpx lp_b 1k
rload_b out_b mid {rload}
cload_b out_b mid {cload}
xlow inp_b out_b out_b tpin ibias_b pd_b test_b lp_b vdd vss vddo vsso ale_output_driver

* copy c: input at mid-supply, TEST high throughout, the replica joined to the test pin
vin_c inx_c 0 {vdd/2}
rin_c inx_c inp_c 1k
iib_c 0 ibx_c dc 10u
rib_c ibx_c ibias_c 1k
vpd_c pdx_c 0 0
rpd_c pdx_c pd_c 1k
vtest_c testx_c 0 {vdd}
rtest_c testx_c test_c 1k
rlp_c lpx lp_c 1k
rload_c out_c mid {rload}
cload_c out_c mid {cload}
xtest inp_c out_c out_c tpin ibias_c pd_c test_c lp_c vdd vss vddo vsso ale_output_driver

.save v(lpx) v(vdd) v(lp_a) v(inp_a) v(out_a) v(lp_b) v(inp_b) v(out_b) v(lp_c) v(inp_c) v(out_c) v(test_c)
.tran 5n 50u 0 10n

.control
set num_threads=1
run
write lp_switch.raw v(lpx) v(vdd) v(lp_a) v(inp_a) v(out_a) v(lp_b) v(inp_b) v(out_b) v(lp_c) v(inp_c) v(out_c) v(test_c)
.endc

.end
