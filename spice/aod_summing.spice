* aod_summing: folded-cascode summing stage with a floating current source
* every finger carries its drawn diffusion extents (sa, sb, sd in um), as in aod_output; fingers of one
* device with the same extents share a line with mult
.subckt aod_summing DNP DNM DPP DPM GP GN VABP VABN VBP VCP VCN VDD VSS

* the inp devices of both pairs fold into the output branch, the inn devices into the mirror branch

* pmos sources, 21 uA: 16 uA of class-ab current plus half the nmos tail at mid-supply.
* source and cascode share the vsg of mp, about 0.4 V at fs and 85 C, so both run near
* 0.15 uA/um: vdsat 0.11 V and 0.075 V there.
* ten fingers of 13.44 um a side, 134.4 um in all, on one diffusion with two dummies at each end. it
* breaks only where a drain meets the other side's finger, and the order a bbb aaaa bbb aaa bbbb aa
* gives both sides one centroid and the mean stress of the bias diode that they copy
xmsl_1 DNM VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=2 mult=3 m=3 sa=0.45 sb=5.35 sd=0.45 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xmsl_2 DNM VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=2 mult=1 m=1 sa=0.45 sb=15.15 sd=0.45 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xmsl_3 DNM VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=2 mult=1 m=1 sa=2.9 sb=12.7 sd=0.45 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xmsl_4 DNM VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=2 mult=1 m=1 sa=5.35 sb=10.25 sd=0.45 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xmsl_5 DNM VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=2 mult=1 m=1 sa=7.8 sb=7.8 sd=0.45 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xmsl_6 DNM VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=2 mult=1 m=1 sa=2.9 sb=2.9 sd=0.45 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xmsl_7 DNM VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=2 mult=1 m=1 sa=7.8 sb=10.25 sd=0.45 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xmsl_8 DNM VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=2 mult=1 m=1 sa=5.35 sb=12.7 sd=0.45 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xmsr_1 DNP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=2 mult=2 m=2 sa=0.45 sb=5.35 sd=0.45 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xmsr_2 DNP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=2 mult=1 m=1 sa=2.9 sb=2.9 sd=0.45 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xmsr_3 DNP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=2 mult=1 m=1 sa=5.35 sb=10.25 sd=0.45 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xmsr_4 DNP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=2 mult=1 m=1 sa=2.9 sb=12.7 sd=0.45 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xmsr_5 DNP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=2 mult=1 m=1 sa=0.45 sb=15.15 sd=0.45 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xmsr_6 DNP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=2 mult=1 m=1 sa=0.45 sb=17.6 sd=0.45 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xmsr_7 DNP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=2 mult=1 m=1 sa=2.9 sb=15.15 sd=0.45 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xmsr_8 DNP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=2 mult=1 m=1 sa=5.35 sb=12.7 sd=0.45 ad=3.8976 as=3.8976 pd=27.46 ps=27.46
xmsr_9 DNP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=2 mult=1 m=1 sa=7.8 sb=10.25 sd=0.45 ad=3.8976 as=3.8976 pd=27.46 ps=27.46

* pmos cascodes, 100 um a side: eight fingers of 12.5 um in pairs about a drain, a b b a b a a b, one
* dummy at each end. the two sides share no strip, so each run of one side is a diffusion of its own
xmcl_1 AL VCP DNM VDD sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 mult=4 m=4 sa=0.45 sb=1.4 sd=0.45 ad=3.625 as=3.625 pd=25.58 ps=25.58
xmcl_2 AL VCP DNM VDD sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 mult=2 m=2 sa=0.45 sb=3.3 sd=0.45 ad=3.625 as=3.625 pd=25.58 ps=25.58
xmcl_3 AL VCP DNM VDD sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 mult=2 m=2 sa=1.4 sb=2.35 sd=0.45 ad=3.625 as=3.625 pd=25.58 ps=25.58
xmcr_1 GP VCP DNP VDD sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 mult=2 m=2 sa=0.45 sb=3.3 sd=0.45 ad=3.625 as=3.625 pd=25.58 ps=25.58
xmcr_2 GP VCP DNP VDD sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 mult=2 m=2 sa=1.4 sb=2.35 sd=0.45 ad=3.625 as=3.625 pd=25.58 ps=25.58
xmcr_3 GP VCP DNP VDD sky130_fd_pr__pfet_01v8 w=12.5 l=0.5 mult=4 m=4 sa=0.45 sb=1.4 sd=0.45 ad=3.625 as=3.625 pd=25.58 ps=25.58

* floating current source, a copy of the class-ab pair on the same gate lines, drawn in that pair's
* rows: the pmos fingers on one diffusion with two dummies at each end, in a well tied to al, and
* the nmos fingers each on a diffusion of its own, a dummy between them
xmfp1 BL VABP AL AL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 sa=2.35 sb=5.2 sd=0.45 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfp2 BL VABP AL AL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 sa=3.3 sb=4.25 sd=0.45 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfp3 BL VABP AL AL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 sa=3.3 sb=4.25 sd=0.45 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfp4 BL VABP AL AL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 sa=2.35 sb=5.2 sd=0.45 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfn1 AL VABN BL VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 sa=0.45 sb=0.45 sd=0.45 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmfn2 AL VABN BL VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 sa=0.45 sb=0.45 sd=0.45 ad=2.175 as=2.175 pd=15.58 ps=15.58

* nmos cascodes, 10 to 20 uA; 30 um a side as eight fingers of 3.75 um, drawn as the pmos cascodes
xmkl_1 BL VCN DPM VSS sky130_fd_pr__nfet_01v8 w=3.75 l=1 mult=4 m=4 sa=0.45 sb=1.9 sd=0.45 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xmkl_2 BL VCN DPM VSS sky130_fd_pr__nfet_01v8 w=3.75 l=1 mult=2 m=2 sa=0.45 sb=4.8 sd=0.45 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xmkl_3 BL VCN DPM VSS sky130_fd_pr__nfet_01v8 w=3.75 l=1 mult=2 m=2 sa=1.9 sb=3.35 sd=0.45 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xmkr_1 GN VCN DPP VSS sky130_fd_pr__nfet_01v8 w=3.75 l=1 mult=2 m=2 sa=0.45 sb=4.8 sd=0.45 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xmkr_2 GN VCN DPP VSS sky130_fd_pr__nfet_01v8 w=3.75 l=1 mult=2 m=2 sa=1.9 sb=3.35 sd=0.45 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xmkr_3 GN VCN DPP VSS sky130_fd_pr__nfet_01v8 w=3.75 l=1 mult=4 m=4 sa=0.45 sb=1.9 sd=0.45 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

* nmos mirror, wide and long for a low vgs and for matching; its vgs sets the floating source's level.
* lvt: the kit gives nfet_01v8_lvt about a third of nfet_01v8's flicker noise at this size and current,
* and the mirror was most of the input noise (43.5 nV/rtHz a side at tt as nfet_01v8).
* 80 um a side as eight fingers of 10 um in pairs about a drain, a b b a b a a b, one dummy at each end
xmml_1 DPM BL SML VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 mult=4 m=4 sa=0.45 sb=2.9 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmml_2 DPM BL SML VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 mult=2 m=2 sa=0.45 sb=7.8 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmml_3 DPM BL SML VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 mult=2 m=2 sa=2.9 sb=5.35 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmmr_1 DPP BL SMR VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 mult=2 m=2 sa=0.45 sb=7.8 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmmr_2 DPP BL SMR VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 mult=2 m=2 sa=2.9 sb=5.35 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmmr_3 DPP BL SMR VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 mult=4 m=4 sa=0.45 sb=2.9 sd=0.45 ad=2.9 as=2.9 pd=20.58 ps=20.58

* degeneration, 0.71 kOhm a side (73 ohm of heads, 56.6 ohm/um of body at w 5.73, tt): gm r about 0.3
* cuts the mirror's noise current by a quarter; 30 uA at 0.3 V input drops 21 mV, which leaves the
* mirror about 55 mV above vdsat at fs and 85 C, where the fold node cannot rise. 1 kOhm read
* 1.1 nV/rtHz less but left one mismatch sample at ff_cold at -59.98 dBc of thd, and more was worse
* (doc/failures.md). at 4.4 um2 of poly a side (w 1.41) the resistors' mismatch cost 2.6 dB of thd on
* the worst mismatch sample at ff_cold. two segments of 5.01 um a side in series, a b b a among
* dummies: the second pair of heads takes the place of 1.28 um of body, 57 um2 of poly a side
xrml_1 SML RML_1 VSS sky130_fd_pr__res_high_po_5p73 l=5.01
xrml_2 RML_1 VSS VSS sky130_fd_pr__res_high_po_5p73 l=5.01
xrmr_1 SMR RMR_1 VSS sky130_fd_pr__res_high_po_5p73 l=5.01
xrmr_2 RMR_1 VSS VSS sky130_fd_pr__res_high_po_5p73 l=5.01
.ends aod_summing
