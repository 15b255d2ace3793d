* supplies, bias, load and tester pin shared by the driver's testbenches
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vss vss 0 0
vsso vsso 0 0

* 10 uA bias through 1 kOhm
iib 0 ibx dc 10u
rib ibx ibias 1k

* load: 1 kOhm to mid-supply in parallel with 30 pF
vmid mid 0 {vdd/2}
rload out mid 1k
cload out mid 30p

* the tester holds the test pin at mid-supply
vtpin tpin 0 {vdd/2}
