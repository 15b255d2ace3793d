* aod_inpair: complementary lvt input pairs with a constant-gm tail switch
.subckt aod_inpair INP INN DNP DNM DPP DPM VBP VBPT VDD VSS

* nmos pair, 30 um2 a device for offset
xmnp DNP INP TN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6
xmnm DNM INN TN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6

* pmos pair, 84 um2 a device at short l for vsg headroom
* its well is tied to the tail node to save the body effect at 1.6 V
xmpp DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 ad=69.6 as=69.6 pd=480.6 ps=480.6
xmpm DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 ad=69.6 as=69.6 pd=480.6 ps=480.6

* pmos tail, 20 uA near weak inversion for a 0.1 V vdsat
xmpt TP VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.6 ps=160.6

* tail switch
* above vref the switch takes the tail current and hands it to the nmos pair,
* so the two pairs share one current and the total gm stays flat in weak inversion.
* the switch is lvt so that its vsg tracks the pair's
xmsw SWD VREF TP TP sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6
xmnd SWD SWD VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmnt TN SWD VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* hand-over reference, one strong-inversion nmos vgs above vss
xmrs VREF VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrd VREF VREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads, dropped once drawn
cwtp TP VDD 30f
cwtn TN VSS 20f
cwdnp DNP VSS 20f
cwdnm DNM VSS 20f
cwdpp DPP VSS 20f
cwdpm DPM VSS 20f
.ends aod_inpair
