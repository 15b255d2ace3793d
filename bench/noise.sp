input-referred noise of the driver in unity gain

.include ../spice/ale_output_driver.spice
.include common.inc

vin inx 0 dc {vdd/2} ac 1
rin inx inp 1k
vpd pdx 0 0
rpd pdx pd 1k
vtest testx 0 0
rtest testx test 1k

xdut inp out out tpin ibias pd test vdd vss vddo vsso ale_output_driver

.control
set num_threads=1
* the sky130 body networks leave the default operating point short of kcl by tens of uA
option reltol=1e-5 vntol=1e-10 abstol=1e-15 itl1=1000
op
write noise_op.raw v(inp) v(out) i(vsso) i(vddo)
noise v(out) vin dec 20 100 1meg
setplot noise1
write noise.raw inoise_spectrum onoise_spectrum
.endc

.end
