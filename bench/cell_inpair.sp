input offset of aod_inpair alone at mid-supply

.include ../spice/aod_inpair.spice

* supplies; both inputs at mid-supply, inp through a differential source that the sweep steps
vdd vdd 0 {vdd}
vss vss 0 0
vinn inn 0 {vdd/2}
vdif inp inn 0

* the neighbours at the levels the whole driver gives them at tt with its input at mid-supply: the
* fold nodes 0.192 V below vdd, the mirror nodes 0.16 V above vss; the block is on
vdnp dnp 0 {vdd - 0.1922}
vdnm dnm 0 {vdd - 0.1919}
vdpp dpp 0 0.1605
vdpm dpm 0 0.1610
vpdb pdb 0 {vdd}
* vbpt from the bias block's tail diode (pfet 40 by 1 um) at its 10 uA, so the tail carries its 20 uA
* at every corner as in the driver
ibt vbpt 0 10u
xdiot vbpt vbpt vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1

xdut inp inn dnp dnm dpp dpm pdb vbpt vdd vss aod_inpair

.control
set num_threads=1
* the signal current that the summing stage adds up, positive as inp rises: the nmos pair's inp drain
* sinks it, the pmos pair's inp drain gives it up. each source's current flows from its + node through it
dc vdif -1m 1m 1m
let sig = -i(vdnp) + i(vdnm) - i(vdpp) + i(vdpm)
let tail = -i(vdnp) - i(vdnm) + i(vdpp) + i(vdpm)
let ok = length(sig) eq 3
if ok
  let gm = (sig[2] - sig[0]) / 2m
  let ok = gm gt 0
end
if ok
  * the offset is the input that nulls the signal current: its current at zero over the pair's gm
  let vos_mv = -sig[1] / gm * 1e3
  let offset_mv = abs(vos_mv)
  let gm_us = gm * 1e6
  let tail_ua = tail[1] * 1e6
  print offset_mv vos_mv gm_us tail_ua
else
  echo "offset not measured"
end
.endc

.end
