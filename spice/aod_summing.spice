* aod_summing: folded-cascode summing stage with a floating current source
.subckt aod_summing DNP DNM DPP DPM GP GN VABP VABN VBP VCP VCN VDD VSS

* the inp devices of both pairs fold into the output branch, the inn devices into the mirror branch

* pmos sources, 21 uA: 16 uA of class-ab current plus half the nmos tail at mid-supply.
* source and cascode share the vsg of mp, about 0.4 V at fs and 85 C, so both run near
* 0.15 uA/um: vdsat 0.11 V and 0.075 V there
xmsl DNM VBP VDD VDD sky130_fd_pr__pfet_01v8 w=134.4 l=2 ad=39 as=39 pd=269.4 ps=269.4
xmsr DNP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=134.4 l=2 ad=39 as=39 pd=269.4 ps=269.4

* pmos cascodes
xmcl AL VCP DNM VDD sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
xmcr GP VCP DNP VDD sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6

* floating current source, a copy of the class-ab pair on the same gate lines
xmfp1 BL VABP AL AL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmfp2 BL VABP AL AL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmfp3 BL VABP AL AL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmfp4 BL VABP AL AL sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmfn1 AL VABN BL VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.18 as=2.18 pd=15.6 ps=15.6
xmfn2 AL VABN BL VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.18 as=2.18 pd=15.6 ps=15.6

* nmos cascodes, 10 to 20 uA
xmkl BL VCN DPM VSS sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
xmkr GN VCN DPP VSS sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.6 ps=60.6

* nmos mirror, wide and long for a low vgs and for matching; its vgs sets the floating source's level.
* lvt: the kit gives nfet_01v8_lvt about a third of nfet_01v8's flicker noise at this size and current,
* and the mirror was most of the input noise (43.5 nV/rtHz a side at tt as nfet_01v8)
xmml DPM BL SML VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmmr DPP BL SMR VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.6 ps=160.6
* degeneration, 0.7 kOhm a side (59 ohm of heads, 56.7 ohm/um of body at w 5.73): gm r about 0.3 cuts
* the mirror's noise current by a quarter; 30 uA at 0.3 V input drops 21 mV, which leaves the mirror
* about 55 mV above vdsat at fs and 85 C, where the fold node cannot rise. 1 kOhm read 1.1 nV/rtHz
* less but left one mismatch sample at ff_cold at -59.98 dBc of thd, and more was worse
* (doc/failures.md). 65 um2 of poly a side: at 4.4 um2 (w 1.41) the resistors' mismatch cost 2.6 dB
* of thd on the worst mismatch sample at ff_cold
xrml SML VSS VSS sky130_fd_pr__res_high_po w=5.73 l=11.3
xrmr SMR VSS VSS sky130_fd_pr__res_high_po w=5.73 l=11.3

* estimated wire loads, dropped once drawn; aod_inpair carries the other half of each fold net
cwdnm DNM VDD 20f
cwdnp DNP VDD 20f
cwdpm DPM VSS 20f
cwdpp DPP VSS 20f
cwal AL VSS 10f
cwbl BL VSS 20f
cwsml SML VSS 15f
cwsmr SMR VSS 15f
.ends aod_summing
