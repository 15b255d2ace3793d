* aod_bias: master mirror, current-source and cascode bias lines, power-down, load range
.subckt aod_bias IBIAS PD PDB LP LPB VBN VBP VBPT VCN VCP GN VLIM VDD VSS

* power-down inverter
xinvp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load-range inverter: lpb for the pmos switches of the lp segment and stacks
xlpp LPB LP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn LPB LP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference diode, always on so that IBIAS keeps its path in power-down
xmref IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lp: two more units of the diode take two thirds of IBIAS, so every line copied from vbn falls to a
* third, less vbp's and vbpt's, whose half-units below bring them back to a half. the switches sit in
* the drains, where their drop leaves the units' vgs alone
xmref2 RS2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref3 RS3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsw2 IBIAS LP RS2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsw3 IBIAS LP RS3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbn follows ibias only while enabled
xpass IBIAS PDB VBN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass2 IBIAS PD VBN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffn VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp: 10 uA into a pmos diode at the summing sources' density
xsnkp VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lp: a half-unit switched in, so vbp (the summing sources, the stacks' source) falls to a half: at a
* third the summing stage's poles left 43 deg of phase margin at ff_cold in lp
xsnkp2 SP2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspsw VBP LP SP2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiop VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.6 as=18.6 pd=128.6 ps=128.6
xoffp VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbpt: the input tail runs at low vdsat, so it has its own diode
* wide diode at 0.25 uA/um keeps the tail near weak inversion
xsnkt VBPT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lp: a half-unit switched in, so the input tail falls to a half: its slew with the lp miller units
* keeps the lp settling within 0.8 us at ss_hot
xsnkt2 ST2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstsw VBPT LP ST2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiot VBPT VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xofft VBPT PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcp: a copy of the summing cascode at its density under 10 uA through 19 kOhm.
* the summing sources keep that 0.19 V across them and the cascodes take the rest of vsg(mp).
* in lp a third of the current runs through three times the resistance, so the drop stays;
* the pmos switch shorts the added 38 kOhm outside lp
xsnkc VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrcl VDD RCL VSS sky130_fd_pr__res_high_po w=0.35 l=36
xrcs RCL LP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc RCL RC VSS sky130_fd_pr__res_high_po w=0.35 l=18
xdioc VCP VCP RC VDD sky130_fd_pr__pfet_01v8 w=67 l=0.5 ad=19.4 as=19.4 pd=134.6 ps=134.6
xoffc VCP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcn: narrow nmos diode, fed with 5 uA from vbp. it puts the pmos pair's drains near 0.17 V,
* which keeps the pair out of triode at 0.3 V input when the pmos is fast and hot
xsrcc VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6
xdion VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.38 as=0.38 pd=3.18 ps=3.18
xoffcn VCN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* short-circuit limit of the output nmos. a narrow copy of an mn finger senses gn against 5 uA, which
* the 612 um array over the 0.42 um copy scales to 11 to 14 mA; the copy tracks the array's vt over the
* corners and its current stays out of vsso. only the excess over 5 uA reaches vlim, so the clamp in
* aod_output sees vgs = 0 until the limit, and loads gn with nothing in normal use
* 5 uA into ld, half the vbp diode's density
xsrcl LD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6
* the copy: mn's device and length at its narrowest width, gate on gn
xcpy LD GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the excess: a small pmos diode keeps ld a low-impedance node, so the limit loop's second pole
* stays far above its crossover; 1 uA here is 20 uA in the clamp, 4 x 5 through the two mirrors.
* not lvt: an lvt mirror at vsg = 0 leaks into vlim when the pmos is fast and hot, and the clamp
* then takes five times that from gn
xdexc LD LD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmexc VLIM LD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vlim: nmos diode, the clamp's mirror input; it holds vlim at vss when no excess flows
xlimd VLIM VLIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads, dropped once drawn
cwvbn VBN VSS 20f
cwvbp VBP VDD 20f
cwvbpt VBPT VDD 10f
cwvcn VCN VSS 20f
cwvcp VCP VDD 20f
cwld LD VDD 10f
cwrs2 RS2 VSS 5f
cwrs3 RS3 VSS 5f
* lp and lpb run to the output stage
cwlp LP VSS 40f
cwlpb LPB VSS 40f
* gn and vlim run to the output stage
cwgn GN VSS 40f
cwvlim VLIM VSS 40f
.ends aod_bias
