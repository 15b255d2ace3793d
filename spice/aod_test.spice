* aod_test: test-mode switch from the replica drain to the test pin
.subckt aod_test TEST NREP TPIN VDD VSS

* test inverter
xinp TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transmission gate
* at mid-supply, ss and -40 C the pmos is off and the nmos alone carries the 2 uA,
* so the nmos is wide enough to drop well under 0.2 V and keep the replica saturated
xtgn NREP TEST TPIN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xtgp NREP TESTB TPIN VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6

* estimated wire loads, dropped once drawn
cwnrep NREP VSS 30f
cwtpin TPIN VSS 50f
.ends aod_test
