* aod_output: push-pull output stage with miller capacitors and the 1:50 replica
.subckt aod_output GP GN OUT NREP PD PDB VLIM VDDO VSSO

* mp: 16 fingers of 8 um by 1 um. the long, dense finger keeps vsg near 0.4 V at fs and 85 C,
* which is the headroom of the summing source and cascode above gp
xmp OUT GP VDDO VDDO sky130_fd_pr__pfet_01v8_lvt w=8 l=1 mult=16 m=16 ad=2.32 as=2.32 pd=16.6 ps=16.6

* mn: 50 fingers of 12 um by 1 um. the finger is sized by the replica's matching, not by the swing:
* 12 um2 keeps the replica within 15 % of the array on every mismatch sample at -40 C
xmn OUT GN VSSO VSSO sky130_fd_pr__nfet_01v8_lvt w=12 l=1 mult=50 m=50 ad=3.48 as=3.48 pd=24.6 ps=24.6

* replica finger, inside the mn array
xmnr NREP GN VSSO VSSO sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6

* miller capacitors, 3.2 pF each: four 20 um units, since magic's mim unit stops at 30 um
xccp GP OUT sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4
xccn GN OUT sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4

* power-down clamps
xclp GP PDB VDDO VDDO sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcln GN PD VSSO VSSO sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* short-circuit clamp: five times aod_bias's vlim diode, it takes the 20 uA that drives gn up when
* mn's copy there passes its 5 uA; with no excess its vgs is 0 and it does not load gn
xlim GN VLIM VSSO VSSO sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
.ends aod_output
