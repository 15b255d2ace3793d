* aod_classab: monticelli floating class-ab control
.subckt aod_classab GP GN VABP VABN PD PDB VBP VDD VSS

* floating pair. the pmos fingers sit in a well tied to gp, so they have no body effect, and run
* at half the density of the stack's floating finger to leave vsg to mp at -40 C.
* their drains reach gn through the power-down switch below
xmap1 DP VABP GP GP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmap2 DP VABP GP GP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmap3 DP VABP GP GP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmap4 DP VABP GP GP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xman1 GP VABN GN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.18 as=2.18 pd=15.6 ps=15.6
xman2 GP VABN GN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.18 as=2.18 pd=15.6 ps=15.6

* pmos stack: one mp finger over two floating fingers in a well of their own
xmsp1 SP SP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmsp2 VABP VABP SP SP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmsp3 VABP VABP SP SP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6

* pmos stack sink: three mn fingers copying the nmos stack, so one source sets both stacks.
* in weak inversion they stay saturated with vabp at 0.15 V, slow and cold
xmsk1 VABP SN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xmsk2 VABP SN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xmsk3 VABP SN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6

* nmos stack: three mn fingers under one floating finger, fed from vbp
xmsn1 SN SN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xmsn2 SN SN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xmsn3 SN SN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xmsn4 VABN VABN SN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.18 as=2.18 pd=15.6 ps=15.6
xmsc VABN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=26.6 l=2 ad=7.71 as=7.71 pd=53.8 ps=53.8

* power-down switch in the floating pmos fingers' drains, a transmission gate between dp and gn.
* in power-down gp is clamped to vddo and gn to vsso, and the lvt fingers at vsg = 0 would leak
* 1.2 uA at fs and 85 C across the full supply; the gate, off, leaves 25 nA. in the drain, not the
* source, so its drop leaves the translinear loop and iq alone (a source switch sits at vsg = gp,
* 0.84 V at ss and -40 C, and moved iq by a third). the nmos carries dp to gn from idle (gn near
* 0.5 V) down to the bottom rail: lvt at its shortest length, 3 to 9 mV of drop at idle. the pmos
* carries it when gn rises towards gp as the output sinks, where the nmos runs out of vgs; regular
* vt, since an lvt pmos here leaks as the fingers do. its well shares gp with the floating fingers
xswn DP PDB GN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp GN PD DP GP sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down: both gate lines to their rails, so the floating pair is off
xoffp VABP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn VABN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends aod_classab
