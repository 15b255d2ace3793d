* aod_classab: monticelli floating class-ab control
.subckt aod_classab GP GN VABP VABN PD PDB VBN VBP VDD VSS

* floating pair, two fingers a side at 8 uA; the pmos finger is mp's, the nmos finger the stack's
xmap1 GN VABP GP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmap2 GN VABP GP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xman1 GP VABN GN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.18 as=2.18 pd=15.6 ps=15.6
xman2 GP VABN GN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.18 as=2.18 pd=15.6 ps=15.6

* pmos stack: one mp finger over one floating finger.
* 3.5 uA rather than the 4 uA of an mp finger at iq, since mp runs at a higher vds
xmsp1 SP SP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmsp2 VABP VABP SP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmsk VABP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.41 as=0.41 pd=3.38 ps=3.38

* nmos stack: two mn fingers under one floating finger, 3.5 uA for the same reason
xmsn1 SN SN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6
xmsn2 SN SN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6
xmsn3 VABN VABN SN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.18 as=2.18 pd=15.6 ps=15.6
xmsc VABN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=2 ad=1.62 as=1.62 pd=11.8 ps=11.8

* power-down: both gate lines to their rails, so the floating pair is off
xoffp VABP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn VABN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends aod_classab
