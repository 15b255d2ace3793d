* aod_test: test-mode switch from the replica drain to the test pin
.subckt aod_test TEST NREP TPIN VDD VSS

* test inverter
xinp TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transmission gate
* at mid-supply, ss and -40 C the pmos is off and the nmos alone carries the 2 uA;
* 20 um drops under 10 mV there and keeps the replica saturated
* l 0.5: at l 0.15 the off pmos leaks 40 nA/um with the pin at vdd (ff, 85 C), at l 0.5 under 1 pA/um;
* the nmos' vth does not rise with l, so its drop stays the same
xtgn NREP TEST TPIN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
* pmos: only for pin levels above mid-supply, where the nmos runs out of gate drive
xtgp NREP TESTB TPIN VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

* estimated wire loads, dropped once drawn
cwnrep NREP VSS 30f
cwtpin TPIN VSS 50f
.ends aod_test
