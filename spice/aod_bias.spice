* aod_bias: master mirror, current-source and cascode bias lines, power-down, load range
* every finger carries its drawn diffusion extents (sa, sb from its gate to the ends of its diffusion,
* sd the strip between gates, um), as in aod_output; fingers the drawing places alike share one line
* with mult. total widths and lengths are those of the circuit as designed
.subckt aod_bias IBIAS PD PDB LP LPB VBN VBP VBPT VCN VCP GN VLIM VDD VSS

* power-down inverter; each switch and inverter a small diffusion of its own, as in aod_output
xinvp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 sa=0.45 sb=0.45 sd=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 sa=0.45 sb=0.45 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load-range inverter: lpb for the pmos switches of the lp segment and stacks
xlpp LPB LP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 sa=0.45 sb=0.45 sd=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn LPB LP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 sa=0.45 sb=0.45 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the nmos mirror: every 4/2 unit as four fingers of 1 by 2 um, in pairs about its drain, and every
* half-unit as one such pair, all in one diffusion with two shorted dummies and 20 um of the body's
* diffusion beyond them at each end: common-centroid about the middle, the reference's pairs beside the
* two half-units there, the copies' pairs mirrored about it (t c p r3 r2 r p2 t2 r r2 r3 p c t), so every
* copy's mean stress is within 0.014 per um of the reference's (0.0345)
* reference diode, always on so that IBIAS keeps its path in power-down
xmref_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 sa=49.4 sb=66.55 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref_2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 sa=51.85 sb=64.1 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lp: two more units of the diode take two thirds of IBIAS, so every line copied from vbn falls to a
* third, less vbp's and vbpt's, whose half-units below bring them back to a half. the switches sit in
* the drains, where their drop leaves the units' vgs alone
xmref2_1 RS2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 sa=44.5 sb=71.45 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref2_2 RS2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 sa=46.95 sb=69 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref3_1 RS3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 sa=39.6 sb=76.35 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref3_2 RS3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 sa=42.05 sb=73.9 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the two lp switches share their ibias strip
xrsw2 IBIAS LP RS2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 sa=0.45 sb=1.05 sd=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsw3 IBIAS LP RS3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 sa=0.45 sb=0.45 sd=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbn follows ibias only while enabled
xpass IBIAS PDB VBN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 sa=0.45 sb=1.05 sd=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass2 IBIAS PD VBN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 sa=0.45 sb=0.45 sd=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffn VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 sa=0.45 sb=0.45 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp: 10 uA into a pmos diode at the summing sources' density
xsnkp_1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 sa=34.7 sb=81.25 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnkp_2 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 sa=37.15 sb=78.8 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lp: a half-unit switched in, so vbp (the summing sources, the stacks' source) falls to a half: at a
* third the summing stage's poles left 43 deg of phase margin at ff_cold in lp
xsnkp2_1 SP2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 sa=54.3 sb=61.65 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnkp2_2 SP2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 sa=56.75 sb=59.2 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspsw VBP LP SP2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 sa=0.45 sb=0.45 sd=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the diode, 64/2, and its copies xsrcc and xsrcl, 32/2, as fingers of 16 by 2 um: each pair about
* its drain on a diffusion of its own with a shorted dummy at each end, which are the surroundings of
* aod_classab's msc, the stack's source that copies this diode (the same stress, 0.414 per um). the
* diode's two pairs at the ends, the copies' between them. 16 um: narrower fingers carry more current
* per um (8 um 9 % more than the 134 um summing sources at one vsg, 16 um 4.4 %)
xdiop VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 mult=4 m=4 sa=2.9 sb=5.35 sd=0.45 ad=4.64 as=4.64 pd=32.58 ps=32.58
xoffp VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 sa=0.45 sb=0.45 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbpt: the input tail runs at low vdsat, so it has its own diode
xsnkt_1 VBPT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 sa=24.9 sb=91.05 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnkt_2 VBPT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 sa=27.35 sb=88.6 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lp: a half-unit switched in, so the input tail falls to a half: its slew with the lp miller units
* keeps the lp settling within 0.8 us at ss_hot
xsnkt2_1 ST2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 sa=54.3 sb=61.65 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnkt2_2 ST2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 sa=56.75 sb=59.2 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstsw VBPT LP ST2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 sa=0.45 sb=0.45 sd=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide diode at 0.25 uA/um keeps the tail near weak inversion: two fingers of 20 by 1 um about a
* drain, the tail's finger, with a dummy at each end and the outer strips carried on to 1.4 um, which
* gives the tail's own stress (0.507 per um, its four fingers in aod_inpair)
xdiot VBPT VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 mult=2 m=2 sa=2.85 sb=4.3 sd=0.45 ad=5.8 as=5.8 pd=40.58 ps=40.58
xofft VBPT PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 sa=0.45 sb=0.45 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcp: a copy of the summing cascode at its density under 10 uA through 19 kOhm.
* the summing sources keep that 0.19 V across them and the cascodes take the rest of vsg(mp).
* in lp a third of the current runs through three times the resistance, so the drop stays;
* the pmos switch shorts the added 38 kOhm outside lp
xsnkc_1 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 sa=29.8 sb=86.15 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnkc_2 VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2 sa=32.25 sb=83.7 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the resistors as unit segments of the fixed-width card that magic extracts, 8.515 um of 0.35 um
* poly, 9.44 kOhm with its heads at tt: two give the 18.9 kOhm of the 18 um variable-width resistor
* they replace. four for the lp resistor, exactly twice the other (37.7 kOhm at tt), so that the drop
* stays at a third of the current. one row, a dummy segment at each end
xrcl_1 VDD RCL_1 VSS sky130_fd_pr__res_high_po_0p35 l=8.515
xrcl_2 RCL_1 RCL_2 VSS sky130_fd_pr__res_high_po_0p35 l=8.515
xrcl_3 RCL_2 RCL_3 VSS sky130_fd_pr__res_high_po_0p35 l=8.515
xrcl_4 RCL_3 RCL VSS sky130_fd_pr__res_high_po_0p35 l=8.515
xrcs RCL LP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 sa=0.45 sb=0.45 sd=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrc_1 RCL RC_1 VSS sky130_fd_pr__res_high_po_0p35 l=8.515
xrc_2 RC_1 RC VSS sky130_fd_pr__res_high_po_0p35 l=8.515
* the diode, 67/0.5, as two fingers of 33.5 um about its drain; its source is rc, not the well, so no
* shorted dummy shares it: the source strips carried on to 2.6 um give the models' reference stress
* (0.614 against 0.615 per um). the summing cascodes that copy it sit at 1.69 per um in rows of their
* own pairs, where a gate error moves only their sources' headroom
xdioc VCP VCP RC VDD sky130_fd_pr__pfet_01v8 w=33.5 l=0.5 mult=2 m=2 sa=2.6 sb=3.55 sd=0.45 ad=9.72 as=9.72 pd=67.58 ps=67.58
xoffc VCP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 sa=0.45 sb=0.45 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcn: narrow nmos diode, fed with 5 uA from vbp. it puts the pmos pair's drains near 0.17 V,
* which keeps the pair out of triode at 0.3 V input when the pmos is fast and hot
xsrcc VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 mult=2 m=2 sa=2.9 sb=5.35 sd=0.45 ad=4.64 as=4.64 pd=32.58 ps=32.58
* one finger with both strips carried on to 3 um: the models' reference stress of the cascodes it biases
xdion VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=2 sa=3 sb=3 sd=0.45 ad=0.38 as=0.38 pd=3.18 ps=3.18
xoffcn VCN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 sa=0.45 sb=0.45 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58

* short-circuit limit of the output nmos. a narrow copy of an mn finger senses gn against 5 uA, which
* the 612 um array over the 0.42 um copy scales to 11 to 14 mA; the copy tracks the array's vt over the
* corners and its current stays out of vsso. only the excess over 5 uA reaches vlim, so the clamp in
* aod_output sees vgs = 0 until the limit, and loads gn with nothing in normal use
* 5 uA into ld, half the vbp diode's density
xsrcl LD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 mult=2 m=2 sa=2.9 sb=5.35 sd=0.45 ad=4.64 as=4.64 pd=32.58 ps=32.58
* the copy: mn's device and length at its narrowest width, gate on gn. it sits in a 0.42 um diffusion
* carried on past two shorted dummies and 46 um of the body's diffusion on its source side, and past
* xcpyd and the same on its drain side: its stress (0.0399 per um) lies halfway between mn's over all
* its fingers (0.0529) and over the 34 that stay in lp (0.0271), as aod_classab's msp1 does for mp
xcpy LD GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 sa=48.9 sb=50.35 sd=0.45 ad=0.12 as=0.12 pd=1.42 ps=1.42
* a dummy held off by its gate, the only kind that can share the copy's drain strip; it leaks no more
* than picoamps from ld, which xsrcl's 5 uA holds
xcpyd LD VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 sa=48.9 sb=50.35 sd=0.45 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the excess: a small pmos diode keeps ld a low-impedance node, so the limit loop's second pole
* stays far above its crossover; 1 uA here is 20 uA in the clamp, 4 x 5 through the two mirrors.
* not lvt: an lvt mirror at vsg = 0 leaks into vlim when the pmos is fast and hot, and the clamp
* then takes five times that from gn. each a single finger with the 0.45 um strips of its partner
xdexc LD LD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 sa=0.45 sb=0.45 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmexc VLIM LD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 sa=0.45 sb=0.45 sd=0.45 ad=1.16 as=1.16 pd=8.58 ps=8.58
* vlim: nmos diode, the clamp's mirror input; it holds vlim at vss when no excess flows. a single
* finger with 0.45 um strips, the surroundings of the clamp xlim in aod_output that copies it
xlimd VLIM VLIM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 sa=0.45 sb=0.45 sd=0.45 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends aod_bias
