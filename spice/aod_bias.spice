* aod_bias: master mirror, current-source and cascode bias lines, power-down
.subckt aod_bias IBIAS PD PDB VBN VBP VBPT VCN VCP VDD VSS

* power-down inverter
xinvp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference diode, always on so that IBIAS keeps its path in power-down
xmref IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbn follows ibias only while enabled
xpass IBIAS PDB VBN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass2 IBIAS PD VBN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffn VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp: 10 uA into a pmos diode at the summing sources' density
xsnkp VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiop VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xoffp VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbpt: the input tail runs at low vdsat, so it has its own diode
* wide diode at 0.25 uA/um keeps the tail near weak inversion
xsnkt VBPT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiot VBPT VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6
xofft VBPT PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcp: narrow pmos diode, one vdsat below the sources at tt.
* at ss and -40 C it sits near 0.1 V, its sink in triode
xsnkc VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdioc VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffc VCP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcn: narrow nmos diode, fed with 10 uA from vbp
xsrcc VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdion VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffcn VCN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads, dropped once drawn
cwvbn VBN VSS 20f
cwvbp VBP VDD 20f
cwvbpt VBPT VDD 10f
cwvcn VCN VSS 20f
cwvcp VCP VDD 20f
.ends aod_bias
