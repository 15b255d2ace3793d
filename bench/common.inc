* supplies, bias, load, load-range pin and tester pin shared by the driver's testbenches

* the load range and the load: the specification's rows take these defaults (lp low, 1 kOhm in
* parallel with 30 pF); the lp rows set lp = 1, 10 kOhm and 2 or 10 pF through their 'at'
.param lp=0 rload=1k cload=30p
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vss vss 0 0
vsso vsso 0 0

* 10 uA bias through 1 kOhm
iib 0 ibx dc 10u
rib ibx ibias 1k

* load to mid-supply
vmid mid 0 {vdd/2}
rload out mid {rload}
cload out mid {cload}

* load-range pin through 1 kOhm, a static level
vlp lpx 0 {lp * vdd}
rlp lpx lp 1k

* the tester holds the test pin at mid-supply
vtpin tpin 0 {vdd/2}
