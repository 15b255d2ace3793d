* aod_inpair: complementary lvt input pairs with a constant-gm tail switch
* every finger carries its drawn diffusion extents (sa, sb from its gate to the ends of its diffusion,
* sd the strip between gates, um), which the kit's models take as length-of-diffusion stress; magic's
* extraction writes none of them. a line with mult=2 holds two fingers of the same extents, at mirrored
* places of the drawing; the poly resistors are the drawing's unit segments in series
.subckt aod_inpair INP INN DNP DNM DPP DPM PDB VBPT VDD VSS

* nmos pair, 60 um2 a device: 16 fingers of 7.5 um by 0.5 um each.
* the random offset step between the pairs is traced by the signal at the hand-over,
* so both pairs are twice the area that the offset row alone needs.
* two rows of one diffusion each, pairs of fingers about a drain laid a b b a a b b a over
* b a a b b a a b, two dummies at each end on tn: each device takes every place of the row once
xmnp_1 DNP INP TN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 mult=2 m=2 sa=2.35 sb=16.6 sd=0.45 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnp_2 DNP INP TN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 mult=2 m=2 sa=3.3 sb=15.65 sd=0.45 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnp_3 DNP INP TN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 mult=2 m=2 sa=4.25 sb=14.7 sd=0.45 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnp_4 DNP INP TN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 mult=2 m=2 sa=5.2 sb=13.75 sd=0.45 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnp_5 DNP INP TN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 mult=2 m=2 sa=6.15 sb=12.8 sd=0.45 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnp_6 DNP INP TN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 mult=2 m=2 sa=7.1 sb=11.85 sd=0.45 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnp_7 DNP INP TN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 mult=2 m=2 sa=8.05 sb=10.9 sd=0.45 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnp_8 DNP INP TN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 mult=2 m=2 sa=9 sb=9.95 sd=0.45 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnm_1 DNM INN TN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 mult=2 m=2 sa=2.35 sb=16.6 sd=0.45 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnm_2 DNM INN TN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 mult=2 m=2 sa=3.3 sb=15.65 sd=0.45 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnm_3 DNM INN TN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 mult=2 m=2 sa=4.25 sb=14.7 sd=0.45 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnm_4 DNM INN TN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 mult=2 m=2 sa=5.2 sb=13.75 sd=0.45 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnm_5 DNM INN TN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 mult=2 m=2 sa=6.15 sb=12.8 sd=0.45 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnm_6 DNM INN TN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 mult=2 m=2 sa=7.1 sb=11.85 sd=0.45 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnm_7 DNM INN TN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 mult=2 m=2 sa=8.05 sb=10.9 sd=0.45 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmnm_8 DNM INN TN VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 mult=2 m=2 sa=9 sb=9.95 sd=0.45 ad=2.175 as=2.175 pd=15.58 ps=15.58

* pmos pair, 168 um2 a device at short l for vsg headroom: 48 fingers of 10 um by 0.35 um each.
* its well is tied to the tail node to save the body effect at 1.6 V.
* two rows as the nmos pair's, (a b b a) six times over (b a a b) six times, two dummies at each end
xmpp_1 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=2.05 sb=39.65 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_2 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=2.85 sb=38.85 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_3 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=3.65 sb=38.05 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_4 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=4.45 sb=37.25 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_5 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=5.25 sb=36.45 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_6 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=6.05 sb=35.65 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_7 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=6.85 sb=34.85 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_8 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=7.65 sb=34.05 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_9 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=8.45 sb=33.25 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_10 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=9.25 sb=32.45 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_11 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=10.05 sb=31.65 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_12 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=10.85 sb=30.85 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_13 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=11.65 sb=30.05 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_14 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=12.45 sb=29.25 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_15 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=13.25 sb=28.45 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_16 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=14.05 sb=27.65 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_17 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=14.85 sb=26.85 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_18 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=15.65 sb=26.05 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_19 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=16.45 sb=25.25 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_20 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=17.25 sb=24.45 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_21 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=18.05 sb=23.65 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_22 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=18.85 sb=22.85 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_23 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=19.65 sb=22.05 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp_24 DPP INP TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=20.45 sb=21.25 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_1 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=2.05 sb=39.65 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_2 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=2.85 sb=38.85 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_3 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=3.65 sb=38.05 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_4 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=4.45 sb=37.25 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_5 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=5.25 sb=36.45 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_6 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=6.05 sb=35.65 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_7 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=6.85 sb=34.85 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_8 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=7.65 sb=34.05 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_9 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=8.45 sb=33.25 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_10 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=9.25 sb=32.45 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_11 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=10.05 sb=31.65 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_12 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=10.85 sb=30.85 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_13 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=11.65 sb=30.05 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_14 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=12.45 sb=29.25 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_15 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=13.25 sb=28.45 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_16 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=14.05 sb=27.65 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_17 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=14.85 sb=26.85 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_18 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=15.65 sb=26.05 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_19 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=16.45 sb=25.25 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_20 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=17.25 sb=24.45 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_21 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=18.05 sb=23.65 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_22 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=18.85 sb=22.85 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_23 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=19.65 sb=22.05 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpm_24 DPM INN TP TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=20.45 sb=21.25 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pmos tail, 20 uA near weak inversion for a 0.1 V vdsat: four fingers of 20 um by 1 um, pairs about
* a drain with a dummy at each end, near the reference surroundings of the bias diode it copies
xmpt_1 TP VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 mult=2 m=2 sa=1.9 sb=6.25 sd=0.45 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpt_2 TP VBPT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 mult=2 m=2 sa=3.35 sb=4.8 sd=0.45 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail switch
* above vref the switch takes the tail current and hands it to the nmos pair,
* so the two pairs share one current and the total gm stays flat in weak inversion.
* the switch is lvt so that its vsg tracks the pair's: the pair's finger, 16 of them in pairs about a
* drain in a well on the tail node like the pair's, one row beside it, their diffusion carried on past
* two dummies at each end to 5.75 um, which gives them the pair's mean stress.
* its degeneration, 31.8 kOhm at tt (two segments of 15 um in a row of their own, two dummies at each
* end), spreads the hand-over so that the random offset step between the pairs turns into gain error
* more than into distortion. the thd on mismatch sets it from both sides: at 21 kOhm the kinks at the
* ends of the hand-over fell inside the signal at ff_cold (-58.4 dBc on the worst of 50 samples), at
* 42 kOhm the drawn stage's worst sample at ss_cold read -59.5 dBc and at 63 kOhm -55.8 dBc
xmsw_1 SWD VREF SWS TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=7.35 sb=19.35 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsw_2 SWD VREF SWS TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=8.15 sb=18.55 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsw_3 SWD VREF SWS TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=8.95 sb=17.75 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsw_4 SWD VREF SWS TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=9.75 sb=16.95 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsw_5 SWD VREF SWS TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=10.55 sb=16.15 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsw_6 SWD VREF SWS TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=11.35 sb=15.35 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsw_7 SWD VREF SWS TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=12.15 sb=14.55 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsw_8 SWD VREF SWS TP sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 mult=2 m=2 sa=12.95 sb=13.75 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrsw_1 TP RSW_1 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrsw_2 RSW_1 SWS VSS sky130_fd_pr__res_high_po_0p35 l=15
* wide tail mirror: its low vgs leaves the switch room to saturate when the nmos is slow and hot.
* eight fingers a side in one row, pairs about a drain laid a b b a b a a b with two dummies at each
* end: each finger's mirror image about the middle is the other device's
xmnd_1 SWD SWD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 sa=3.35 sb=25.1 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnd_2 SWD SWD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 sa=4.8 sb=23.65 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnd_3 SWD SWD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 sa=6.25 sb=22.2 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnd_4 SWD SWD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 sa=7.7 sb=20.75 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnd_5 SWD SWD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 sa=9.15 sb=19.3 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnd_6 SWD SWD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 sa=10.6 sb=17.85 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnd_7 SWD SWD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 sa=12.05 sb=16.4 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnd_8 SWD SWD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 sa=13.5 sb=14.95 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnt_1 TN SWD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 sa=3.35 sb=25.1 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnt_2 TN SWD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 sa=4.8 sb=23.65 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnt_3 TN SWD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 sa=6.25 sb=22.2 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnt_4 TN SWD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 sa=7.7 sb=20.75 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnt_5 TN SWD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 sa=9.15 sb=19.3 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnt_6 TN SWD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 sa=10.6 sb=17.85 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnt_7 TN SWD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 sa=12.05 sb=16.4 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnt_8 TN SWD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 sa=13.5 sb=14.95 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58

* hand-over reference at 5/18 of vdd, which puts the hand-over within 0.13 V of mid-supply at every
* corner: 18 equal segments of 15 um in one row with two dummies at each end, vref at the joint five
* segments above the foot, so the ratio holds with the segments' ends in it
xrrh_1 VDD RRH_1 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrrh_2 RRH_1 RRH_2 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrrh_3 RRH_2 RRH_3 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrrh_4 RRH_3 RRH_4 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrrh_5 RRH_4 RRH_5 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrrh_6 RRH_5 RRH_6 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrrh_7 RRH_6 RRH_7 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrrh_8 RRH_7 RRH_8 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrrh_9 RRH_8 RRH_9 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrrh_10 RRH_9 RRH_10 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrrh_11 RRH_10 RRH_11 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrrh_12 RRH_11 RRH_12 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrrh_13 RRH_12 VREF VSS sky130_fd_pr__res_high_po_0p35 l=15
xrrl_1 VREF RRL_1 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrrl_2 RRL_1 RRL_2 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrrl_3 RRL_2 RRL_3 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrrl_4 RRL_3 RRL_4 VSS sky130_fd_pr__res_high_po_0p35 l=15
xrrl_5 RRL_4 RRS VSS sky130_fd_pr__res_high_po_0p35 l=15
xmrs RRS PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 sa=0.45 sb=0.45 sd=0.45 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends aod_inpair
