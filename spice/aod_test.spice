* aod_test: test-mode switch from the replica drain to the test pin
* every finger carries its drawn diffusion extents (sa, sb, sd in um), as in aod_output
.subckt aod_test TEST NREP TPIN VDD VSS

* test inverter, each device a small diffusion of its own
xinp TESTB TEST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 sa=0.45 sb=0.45 sd=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn TESTB TEST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 sa=0.45 sb=0.45 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transmission gate, each side two fingers of 10 um about one nrep drain, the pin on the outer strips
* at mid-supply, ss and -40 C the pmos is off and the nmos alone carries the 2 uA;
* 20 um drops under 10 mV there and keeps the replica saturated
* l 0.5: at l 0.15 the off pmos leaks 40 nA/um with the pin at vdd (ff, 85 C), at l 0.5 under 1 pA/um;
* the nmos' vth does not rise with l, so its drop stays the same
xtgn NREP TEST TPIN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 mult=2 m=2 sa=0.45 sb=1.4 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
* pmos: only for pin levels above mid-supply, where the nmos runs out of gate drive
xtgp NREP TESTB TPIN VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 mult=2 m=2 sa=0.45 sb=1.4 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends aod_test
