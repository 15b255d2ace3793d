# ale_output_driver

ale_output_driver is a rail-to-rail class-AB output driver on SKY130 for a line-scan image sensor. It
buffers the sensor's video off chip into an external ADC (1 kOhm to mid-supply in parallel with 30 pF)
from a 1.6 V to 1.98 V supply between -40 C and 85 C. A complementary LVT input stage with a
constant-gm tail switch feeds a folded-cascode summing stage, a Monticelli floating class-AB control sets
the output quiescent current, and a common-source push-pull stage with Miller capacitors drives the pin.
In test mode a 1:50 replica finger inside the output NMOS array carries its share of the quiescent
current to a test pin, so a production tester can read it directly.

Every block is a hand-written SPICE subcircuit in `spice/`. The core, aod_classab and aod_output, is drawn
(see Layout below); the results table below is still the schematic run with estimated wire loads and
junction areas, from before the core was drawn.

```
            VDD/VSS (core)                                        VDDO/VSSO (output)
 IBIAS --> aod_bias --VBN VBP VBPT VCN VCP PDB--> every block
 PD ---->     |
 INP ----> aod_inpair    DNP DNM --> aod_summing --GP--+--> aod_output  MP ---+
 INN ----> NMOS + PMOS   DPP DPM -->  folded cascode   |    push-pull         +--> OUT
           LVT pairs,                 floating source  |    Miller C to GP,GN |
           tail switch                  ^     ^        +--GN--> MN (50 fingers)+
                              VABP VABN |     |                 MN_rep (1 finger) --> NREP
                             aod_classab: floating pair between GP and GN, two-VGS stacks
 TEST ---> aod_test: inverter and transmission gate, NREP <--> TPIN
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | input | op-amp inputs; in use OUT is wired to INN (unity gain) |
| OUT | output | to the load; high impedance in power-down |
| TPIN | analog | test pin; with TEST high it carries I(MN)/50 into the chip when held at mid-supply, with TEST low it is isolated |
| IBIAS | input | 10 uA into the chip; must be present whenever PD is low, since without it leakage drives the output gates to a rail when hot; keeps its path to VSS in power-down |
| PD | input | power-down, active high, static |
| TEST | input | test mode, active high, static |
| VDD, VSS | supply | core |
| VDDO, VSSO | supply | output stage alone, so that I(VSSO) is the output NMOS current; VDDO must be tied to VDD and VSSO to VSS, because with VDDO up and VDD at 0 V the output stage conducts through both devices |

## Results

Figures from `signoff run signoff/driver.toml` on the schematic netlists (estimated wire loads, no layout
extracted), run on the circuits of this commit. The load, bias and stimulus are the specification's,
through 1 kOhm with 1 ns edges. Every limit is the specification's; rows marked as the project's own come
from the design review.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| swing_low (mV above VSS, 1.6 V) | at most 150 | 2.6 | 1.7 | 4.0 | 1.7 | met |
| swing_high (mV below VDD, 1.6 V) | at most 150 | 25.2 | 24.4 | 31.1 | 19.2 | met |
| thd (dBc, 1.0 Vpp, 10 kHz) | at most -60 | -76.0 | -73.5 | -70.6 | -78.1 | met |
| phase_margin (deg, worst of five levels) | at least 50 | 69.6 | 69.0 | 70.8 | 67.0 | met |
| settle_rise (us, 0.1 %) | at most 1.0 | 0.51 | 0.59 | 0.62 | 0.42 | met |
| settle_fall (us, 0.1 %) | at most 1.0 | 0.57 | 0.63 | 0.68 | 0.48 | met |
| supply_current (uA, 1.8 V, 27 C) | at most 450 | 216.6 | | | | met |
| mismatch_yield (share of 50 samples) | at least 0.96 | | 1.00 | | | met |
| test_mode (%) | at most 15 | 0.02 | 0.29 | 0.04 | 0.01 | met |
| function_tt (mV) | at most 10 | 0.15 | | | | met |
| function (mV) | at most 10 | 0.15 | 0.07 | 0.46 | 0.11 | met |
| startup (us) | at most 10 | 0.37 | 0.36 | 0.35 | 0.39 | met |
| model_agreement (dB) | at most 6 | | | | | open: no model yet |
| noise (nV/rtHz, stretch) | at most 40 | 77.9 | 76.1 | 92.1 | 63.6 | missed, gates nothing |
| efficiency (%, stretch) | at least 25 | | | | | not measured: no model yet |
| thd_mismatch (dBc, worst of 50 samples, project's own) | at most -60 | -63.0 | -62.0 | -63.1 | -60.6 | met |
| test_mode_mismatch (%, worst of 50 samples, project's own) | at most 15 | | 13.1 | | | met |

Other figures of the same run, nominal devices:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| output quiescent current (uA) | 114 | 65 | 93 | 142 |
| lowest unity-gain frequency over five levels (MHz) | 3.97 | 3.68 | 2.77 | 5.42 |
| slew rate, rising step (V/us) | 2.00 | 1.74 | 1.74 | 2.31 |
| supply current in power-down (nA) | 7.5 | | | |

The verdict of that run is SIGNOFF OPEN: every row that the circuit can meet today is met, and what is not
built yet stands in `signoff/pending`.

## Open items

`signoff/pending` is the one list of what is not met yet. Today it holds the Python model and its
agreement row, the efficiency row that comes from it, the datasheet, and the two planted faults that
are not written yet. The design failures met so far, with their causes and fixes, are in `doc/failures.md`; the design
review's cases are in `doc/design_review.rst`, and `doc/review.md` gives the run that shows each.

## Layout

`layout/draw_core.py` draws aod_output and aod_classab from layers with klayout.db (`make layout` writes
`build/layout/CELL.gds`; no GDS is committed). Every device is unit fingers in rows: MN's 50 fingers with
the replica finger in the middle of the array on its own diffusion and shorted dummies at both ends, MP's
25 fingers with dummies likewise; in aod_classab the floating pair and both stacks in common-centroid
rows (dummy, map1, msp1, msp2, map2, dummy; dummy, msn1, msn2, dummy; dummy, man1, msn3, man2, dummy),
every finger vertical as MP's and MN's are. Each row has its own tap ring; strips and gates go to met2
tracks, tracks to one met3 spine a net, and the spines of the ports carry the labels. The Miller
capacitors are four MIM units of 20 x 20 um each (the schematic says m=4), their bottom plates on OUT's
spine. One ground a cell: VSSO in aod_output, VSS in aod_classab.

`signoff run signoff/core.toml` checks both cells (KLayout's deck and Magic's full rules, netgen LVS,
C-only extraction) and runs one row on the whole driver with the extracted core: core_iq, the output
quiescent current I(VSSO) (`bench/core.sp`). `signoff/driver.toml` gives both cells their layout, so every
driver row runs on the extracted core too. `signoff extract signoff/core.toml CELL` matches one cell and
writes `build/extracted/CELL.spice` in seconds, for use while drawing. The planted layout fault
`tests/faults/replica_on_out.patch` straps the replica's drain to OUT's track; LVS catches it.

| Cell | KLayout DRC | Magic DRC | LVS | Area (um2) | Wiring (fF) |
|---|---|---|---|---|---|
| aod_output | 0 | 0 | match, 7 devices, 8 ports | 10185 | 749 |
| aod_classab | 0 | 0 | match, 13 devices, 10 ports | 3479 | 143 |

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | fs_hot |
|---|---|---|---|---|---|---|
| core_iq (uA) | 40 to 250 | 114.3 | 64.8 | 92.6 | 141.9 | 123.2 |

A whole `signoff run signoff/driver.toml` on the extracted core met every row that the schematic met at
tt, ss_cold, ss_hot and ff_cold (phase margin 68.2 deg at worst, ff_cold; test_mode_mismatch 10.4 % at
worst; thd_mismatch -60.6 dBc at worst, ff_cold sample 13). THD at the fifth corner, fs_hot, is -54.1 dBc
against -60, and the schematic gives the same (-54.2 dBc, `--schematic`): the circuit misses it, not the
layout.

`doc/core_layout.png` (aod_output left, aod_classab right) is drawn by `make layout-png`, which runs
`klayout -zz -r layout/plot_core.py`.

Sizes live in the tables at the top of `layout/draw_core.py`: `DEVICES` holds each schematic instance as
(kind, w, l, fingers, d, g, s, b), `ROWS` the rows of each cell from the bottom (dummies or not, device
names in order; `mn<` and `mn>` split MN's fingers around the replica), `MIMS` the capacitor units and
`PORTS` the .subckt lines. A change of the schematic is a change of these tables; a row holds one kind of
device on one body, so a PMOS with its well on its own source goes in a row of its own.

## Running it

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3.11 with venv, and
`signoff`, the project's sign-off command, which runs the benches at every corner and holds each figure to
the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. `make layout` needs
a Python with KLayout's module, named by `$PYTHON_EXE` (else `python3`); `make sim` and `make signoff`
run it first, since the driver's rows simulate the extracted core.

On a fresh machine these two commands do all the set-up (each makes the Python environment in `build/venv`
from `requirements.txt` when it is missing):

```
make sim     # the driver's benches at the typical corner
make test    # the tests of the measurement code and the benches' scripts
```

`make signoff` runs `signoff run` whole on every configuration in `signoff/`, as CI does; `bash .ci/run`
is CI itself. While designing, `signoff sim signoff/driver.toml BENCH --corner tt` runs one bench at one
corner.

## Project tree

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: `aod_bias`, `aod_inpair`, `aod_summing`, `aod_classab`, `aod_output`, `aod_test`, and the top level `ale_output_driver` |
| `bench/` | plain ngspice decks, one a bench, and the post scripts that read their raw files |
| `measure/` | raw-file reader, THD, settling, loop margins, efficiency and worst-case picker |
| `tests/` | pytest cases with known answers; `tests/cases/` holds inputs written here |
| `signoff/` | `driver.toml`, the locked `driver.limits.toml`, `core.toml` for the drawn core, and `pending` |
| `layout/` | `draw_core.py`, the drawing of the core, and `plot_core.py`, its picture |
| `doc/` | failures, design review, picture of the layout |
