summing stage alone: the mirror's current with its neighbours' nodes held at the driver's levels at tt

.include ../spice/aod_summing.spice

vdd vdd 0 {vdd}
vss vss 0 0

* bias lines at the driver's levels at tt, the pmos gates' as their drop from vdd
vvbp vbp 0 {vdd - 1.1007}
vvcp vcp 0 {vdd - 1.2071}
vvcn vcn 0 0.8214
vvabp vabp 0 0.7755
vvabn vabn 0 1.0262

* the class-ab control's ends of the output branch, at their idle levels
vgp gp 0 {vdd - 0.5993}
vgn gn 0 0.4407

* the input pairs at mid-supply, as the current sources that their drains are: the nmos pair takes
* 3.08 uA a side out of the upper fold nodes, the pmos pair puts 6.66 uA a side into the lower ones.
* a voltage source on both fold nodes of a branch would fix the cascodes' currents at each end of it
* and leave the mirror's gate to their output resistances
indnp dnp 0 3.08u
indnm dnm 0 3.08u
idpp 0 dpp 6.66u
idpm 0 dpm 6.66u

xdut dnp dnm dpp dpm gp gn vabp vabn vbp vcp vcn vdd vss aod_summing

.tran 10n 10u

.control
set num_threads=1
* a failed meas keeps its old value: every figure starts from a sentinel
let bad = 1e30
run
let tend = time[length(time) - 1]
let ivss_a = bad
let ivdd_a = bad
let dnm_a = bad
let dpm_a = bad
let dnp_a = bad
let dpp_a = bad
* every current to vss passes the two mirror devices and their resistors
meas tran ivss_a avg i(vss) from=8u to=10u
meas tran ivdd_a avg i(vdd) from=8u to=10u
meas tran dnm_a avg v(dnm) from=8u to=10u
meas tran dpm_a avg v(dpm) from=8u to=10u
meas tran dnp_a avg v(dnp) from=8u to=10u
meas tran dpp_a avg v(dpp) from=8u to=10u
let done = tend gt 9.99u
let ok = done and (ivss_a lt bad) and (ivdd_a lt bad) and (dnm_a lt bad) and (dpm_a lt bad) and (dnp_a lt bad) and (dpp_a lt bad)
if ok
  let mirror_ua = ivss_a / 2 * 1e6
  let sources_ua = -ivdd_a / 2 * 1e6
  let dnm_v = dnm_a
  let dpm_v = dpm_a
  let dnp_v = dnp_a
  let dpp_v = dpp_a
  print mirror_ua sources_ua dnm_v dpm_v dnp_v dpp_v
else
  echo "summing-stage figures not measured"
end
.endc

.end
