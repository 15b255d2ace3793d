* cell, extracted by Magic
.subckt cell A Y VSS
X0 A Y sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.35 pd=6.45 as=2.7 ps=12.9 w=6 l=1
X2 VSS A Y VSS sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=1.35 ps=6.45 w=6 l=1
X3 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.35 pd=6.45 as=0 ps=0 w=6 l=1
X4 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.35 pd=6.45 as=0 ps=0 w=12 l=1
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.35 pd=6.45 as=50 ps=200 w=6 l=1
C0 A VSS 1.5f
.ends cell
