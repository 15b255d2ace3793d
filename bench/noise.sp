input-referred noise of the driver in unity gain; loop gain and summing-mirror headroom at 0.3 V input

.include ../spice/ale_output_driver.spice
.include common.inc

vin inx 0 dc {vdd/2} ac 1
rin inx inp 1k
vpd pdx 0 0
rpd pdx pd 1k
vtest testx 0 0
rtest testx test 1k

* injection in the feedback wire, as in the loop bench: zero at dc, and off (ac 0) for .noise
vinject inn out dc 0 ac 0

xdut inp inn out tpin ibias pd test lp vdd vss vddo vsso ale_output_driver

* headroom probes: one finger of each summing-mirror device, outside the driver, held at that device's
* vgs, vds and vbs by sensing sources, so its vdsat is the mirror's. the post script checks that the
* copies match the model and finger size of the mirror in the netlist, and gives no figure when they
* don't. sensing loads nothing, and the copies carry their current in a loop of their own
epgl pgl 0 xdut.xsum.bl xdut.xsum.sml 1
epdl pdl 0 xdut.dpm xdut.xsum.sml 1
epbl pbl 0 0 xdut.xsum.sml 1
xpl pdl pgl 0 pbl sky130_fd_pr__nfet_01v8_lvt w=10 l=2
epgr pgr 0 xdut.xsum.bl xdut.xsum.smr 1
epdr pdr 0 xdut.dpp xdut.xsum.smr 1
epbr pbr 0 0 xdut.xsum.smr 1
xpr pdr pgr 0 pbr sky130_fd_pr__nfet_01v8_lvt w=10 l=2

.control
set num_threads=1
* the sky130 body networks leave the default operating point short of kcl by tens of uA
option reltol=1e-5 vntol=1e-10 abstol=1e-15 itl1=1000
op
* an operating point's scale is one of its nodes, v(vdd) here: a scale of its own keeps the
* written names unique, v(lp) and v(vdd) among them, which give the run's load range
let point = 0
setscale point
write noise_op.raw v(inp) v(out) i(vsso) i(vddo) v(lp) v(vdd)
noise v(out) vin dec 20 100 1meg
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum

* 0.3 V input, the loop bench's lowest level, where the fold node is lowest and the mirror has the
* least room (design review P3): operating point, mirror headroom and the loop gain at that point
setplot const
alter vin dc = 0.3
alter vin acmag = 0
alter vinject acmag = 1
op
let vds_l = v(xdut.dpm) - v(xdut.xsum.sml)
let vds_r = v(xdut.dpp) - v(xdut.xsum.smr)
let vdsat_l = @m.xpl.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_r = @m.xpr.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vds_pl = @m.xpl.msky130_fd_pr__nfet_01v8_lvt[vds]
let vds_pr = @m.xpr.msky130_fd_pr__nfet_01v8_lvt[vds]
* a scale of its own, as above
let point = 0
setscale point
write noise_lo_op.raw v(inp) v(out) i(vsso) i(vddo) v(lp) v(vdd) vds_l vds_r vdsat_l vdsat_r vds_pl vds_pr
ac dec 40 1 1g
write noise_lo_ac.raw v(out) v(inn)
.endc

.end
