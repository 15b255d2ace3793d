* aod_inpair: complementary lvt input pairs with a constant-gm tail switch
.subckt aod_inpair INP INN DNP DNM DPP DPM PDB VBPT VDD VSS

* nmos pair, 60 um2 a device
* the random offset step between the pairs is traced by the signal at the hand-over,
* so both pairs are twice the area that the offset row alone needs
xmnp DNP INP TN VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.6 ps=240.6
xmnm DNM INN TN VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.6 ps=240.6

* pmos pair, 168 um2 a device at short l for vsg headroom
* its well is tied to the tail node to save the body effect at 1.6 V
xmpp DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=480 l=0.35 ad=139 as=139 pd=961 ps=961
xmpm DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=480 l=0.35 ad=139 as=139 pd=961 ps=961

* pmos tail, 20 uA near weak inversion for a 0.1 V vdsat
xmpt TP VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6

* tail switch
* above vref the switch takes the tail current and hands it to the nmos pair,
* so the two pairs share one current and the total gm stays flat in weak inversion.
* the switch is lvt so that its vsg tracks the pair's. its degeneration, 42 kOhm, spreads the
* hand-over over about 1 V, most of the 1 Vpp signal's range, which turns the random offset step
* between the pairs into gain error: at 21 kOhm (0.7 V) the kinks at the ends of the hand-over fell
* inside the signal and three of 50 mismatch samples at ff_cold read -58.4 to -60.0 dBc of thd
xmsw SWD VREF SWS TP sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 ad=46.4 as=46.4 pd=320.6 ps=320.6
xrsw TP SWS VSS sky130_fd_pr__res_high_po w=0.35 l=40
* wide tail mirror: its low vgs leaves the switch room to saturate when the nmos is slow and hot
xmnd SWD SWD VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmnt TN SWD VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6

* hand-over reference at 5/18 of vdd, which puts the hand-over within 0.13 V of mid-supply at every corner
xrr1 VDD RR1 VSS sky130_fd_pr__res_high_po w=0.35 l=30
xrr2 RR1 RR2 VSS sky130_fd_pr__res_high_po w=0.35 l=30
xrr3 RR2 RR3 VSS sky130_fd_pr__res_high_po w=0.35 l=30
xrr4 RR3 RR4 VSS sky130_fd_pr__res_high_po w=0.35 l=30
xrr5 RR4 RR5 VSS sky130_fd_pr__res_high_po w=0.35 l=30
xrr6 RR5 RR6 VSS sky130_fd_pr__res_high_po w=0.35 l=30
xrr7a RR6 VREF VSS sky130_fd_pr__res_high_po w=0.35 l=15
xrr7b VREF RR7 VSS sky130_fd_pr__res_high_po w=0.35 l=15
xrr8 RR7 RR8 VSS sky130_fd_pr__res_high_po w=0.35 l=30
xrr9 RR8 RRS VSS sky130_fd_pr__res_high_po w=0.35 l=30
xmrs RRS PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads, dropped once drawn
cwtp TP VDD 40f
cwtn TN VSS 30f
cwdnp DNP VSS 30f
cwdnm DNM VSS 30f
cwdpp DPP VSS 30f
cwdpm DPM VSS 30f
cwvref VREF VSS 20f
.ends aod_inpair
