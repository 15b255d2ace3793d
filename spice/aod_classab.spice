* aod_classab: monticelli floating class-ab control
.subckt aod_classab GP GN VABP VABN PD PDB VBP VDD VSS

* floating pair. the pmos fingers sit in a well tied to gp, so they have no body effect, and run
* at half the density of the stack's floating finger to leave vsg to mp at -40 C
xmap1 GN VABP GP GP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmap2 GN VABP GP GP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmap3 GN VABP GP GP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmap4 GN VABP GP GP sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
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

* power-down: both gate lines to their rails, so the floating pair is off
xoffp VABP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn VABN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends aod_classab
