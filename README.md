# ale_output_driver

ale_output_driver is a rail-to-rail class-AB output driver on SKY130 for a line-scan image sensor. It
buffers the sensor's video off chip into an external ADC (1 kOhm to mid-supply in parallel with 30 pF)
from a 1.6 V to 1.98 V supply between -40 C and 85 C. A complementary LVT input stage with a
constant-gm tail switch feeds a folded-cascode summing stage, a Monticelli floating class-AB control sets
the output quiescent current, and a common-source push-pull stage with Miller capacitors drives the pin.
In test mode a 1:50 replica pair inside the output NMOS array's diffusion carries its share of the
quiescent current to a test pin, so a production tester can read it directly. A clamp on the NMOS gate
limits the current into a shorted output to 20 mA, and in power-down the driver draws under 1 uA at
every corner. A static pin LP selects a second load range for an on-chip ADC (10 kOhm in parallel with
2 to 10 pF): the bias falls to a half or a third, two thirds of the output devices' fingers are switched
out, part of the Miller capacitance goes behind zero resistors, and the supply current falls to under half
(lp_supply_current). The datasheet,
[doc/datasheet.md](doc/datasheet.md), gives the pins, the operating conditions, the electrical
characteristics over the corners and typical curves.

Every block is a hand-written SPICE subcircuit in `spice/`, and all six are drawn by one klayout.db
script, checked in Magic and netgen, and simulated as extracted in every row of the driver. A top cell
places the six and joins them on fixed tracks, with its ports on one edge, and the integrator's views
(Magic's LEF abstract, a Verilog stub with power pins and an xschem symbol) are built from it. The drawn
cells' schematics also carry each finger's drawn diffusion extents, which the extraction cannot, for a
configuration of their own (`signoff/stress.toml`).

```
            VDD/VSS (core)                                        VDDO/VSSO (output)
 IBIAS --> aod_bias --VBN VBP VBPT VCN VCP PDB--> every block; GN's copy --VLIM--> clamp in aod_output
 PD ---->     |
 INP ----> aod_inpair    DNP DNM --> aod_summing --GP--+--> aod_output  MP ---+
 INN ----> NMOS + PMOS   DPP DPM -->  folded cascode   |    push-pull         +--> OUT
           LVT pairs,                 floating source  |    Miller C to GP,GN |
           tail switch                  ^     ^        +--GN--> MN (100 fingers)
                              VABP VABN |     |                 MN_rep (2 fingers) --> NREP
                             aod_classab: floating pair between GP and GN, two-VGS stacks
 TEST ---> aod_test: inverter and transmission gate, NREP <--> TPIN
 LP -----> aod_bias: LPB; two more reference units, the stacks' own source in aod_classab, the gate
           segments MNS, MPS and the switched Miller units and zero resistors in aod_output
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | input | op-amp inputs; in use OUT is wired to INN (unity gain) |
| OUT | output | to the load; high impedance in power-down; into a short to either rail at most 20 mA |
| TPIN | analog | test pin; with TEST high it carries I(MN)/50 into the chip when held at mid-supply, with TEST low it is isolated |
| IBIAS | input | 10 uA into the chip; must be present whenever PD is low, since without it leakage drives the output gates to a rail when hot; keeps its path to VSS through its own diode in power-down, a current that is the bias source's and is not counted in the supply current |
| PD | input | power-down, active high, static |
| TEST | input | test mode, active high, static |
| LP | input | load range, static. Low: the specification's range, 1 kOhm in parallel with 30 pF. High: an on-chip load, 10 kOhm in parallel with 2 to 10 pF. In LP the bias lines fall to a third (the summing sources and the input tail to a half), 66 of MN's 100 and 20 of MP's 32 fingers have their gates at their own rails, on GP two of the four Miller units are tied to their gate line and two take 12.9 kOhm in series, on GN one is tied and three take 3.4 kOhm, and the test pin carries the active MN current over 17 (2 replica fingers against 34). It costs drive and speed: the supply current falls to under half, and the output is meant for 10 kOhm, not 1 kOhm. A change of LP with PD low runs a two-phase sequence inside aod_output. With 10 pF, at the five corners, the output moves by at most lp_switch_glitch and is back within 1 mV in lp_switch's time. With 2 pF, entering LP fails lp_switch_glitch: the output moves by more than 50 mV. |
| VDD, VSS | supply | core |
| VDDO, VSSO | supply | output stage alone, so that I(VSSO) is the output NMOS current; VDDO must be tied to VDD and VSSO to VSS, because with VDDO up and VDD at 0 V the output stage conducts through both devices |

## Results

Figures from `bash .ci/run` (`signoff run` on `signoff/core.toml`, `signoff/driver.toml`,
`signoff/stress.toml` and `signoff/top.toml`) in a fresh clone, on commit 22ef884; later commits change
only text. In the driver's rows all six cells are Magic's extracted netlists
(capacitance only, parallel fingers merged, shorted dummies dropped, see Layout). The load, bias and
stimulus are the specification's,
through 1 kOhm with 1 ns edges, LP low. Every limit is the specification's; rows marked as the project's
own come from the design reviews.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | fs_hot | Status |
|---|---|---|---|---|---|---|---|
| swing_low (mV above VSS, 1.6 V) | at most 150 | 15.5 | 10.9 | 17.1 | 13.2 | 36.6 | met |
| swing_high (mV below VDD, 1.6 V) | at most 150 | 73.0 | 71.3 | 89.0 | 56.0 | 73.0 | met |
| thd (dBc, 1.0 Vpp, 10 kHz) | at most -60 | -73.3 | -72.2 | -70.0 | -76.8 | -71.1 | met |
| phase_margin (deg, worst of five levels, double injection) | at least 50 | 64.4 | 73.5 | 68.7 | 59.0 | 66.2 | met |
| settle_rise (us, 0.1 %) | at most 1.0 | 0.61 | 0.70 | 0.72 | 0.53 | 0.66 | met |
| settle_fall (us, 0.1 %) | at most 1.0 | 0.62 | 0.69 | 0.75 | 0.51 | 0.72 | met |
| supply_current (uA, 1.8 V, 27 C) | at most 450 | 203.3 | |  | |  | met |
| mismatch_yield (share of 50 samples) | at least 0.96 | | 1.00 | |  | | met |
| test_mode (%) | at most 15 | 0.04 | 0.23 | 0.09 | 0.03 | 0.11 | met |
| function_tt (mV) | at most 10 | 0.05 | |  | |  | met |
| function (mV) | at most 10 | 0.05 | 0.08 | 0.09 | 0.03 | 0.16 | met |
| startup (us, worst of three events) | at most 10 | 0.57 | 1.41 | 1.08 | 0.85 | 0.59 | met |
| model_agreement (dB, model against transistors at the thd row's condition) | at most 6 | 3.24 | |  | |  | met |
| noise (nV/rtHz, stretch) | at most 40 | 29.2 | 25.2 | 35.2 | 23.3 | 37.3 | met |
| efficiency (%, stretch, model, 1.4 Vpp, 1 kHz) | at least 25 | 33.9 | |  | |  | met |
| thd_mismatch (dBc, worst of 50 samples, project's own) | at most -60 | -68.2 | -63.7 | -65.2 | -68.2 | -61.7 | met |
| test_mode_mismatch (%, worst of 50 samples, project's own) | at most 15 | | 14.4 | |  | 10.4 | met |
| tpin_leak (nA, TEST low, pin at VSS, mid-supply, VDD, project's own) | at most 10 | 0.006 | 0.004 | 0.053 | 0.013 | 0.044 | met |
| loop_gain (dB, lowest of five levels, project's own) | at least 60 | 73.1 | 75.7 | 67.7 | 77.7 | 63.6 | met |
| gain_margin (dB, lowest of five levels, double injection, project's own) | at least 10 | 15.6 | 15.4 | 16.9 | 14.5 | 15.9 | met |
| peaking (dB, closed-loop OUT/INP over its low-frequency value, project's own) | at most 3 | 0.00 | 0.00 | 0.00 | 0.18 | 0.00 | met |
| tpin_screen (uA, 50 x I(TPIN) at 1.8 V, 27 C, project's own) | 50 to 200 | 91.7 | 83.3 | 83.3 | 101.2 | 96.2 | met |
| tpin_screen_mismatch (uA, 50 samples at 1.8 V, 27 C, project's own) | 50 to 200 | 81.5 to 100.8 | 73.8 to 91.8 | | 90.2 to 111.0 | 85.4 to 105.5 | met |
| model_agreement_all (dB, project's own) | at most 6 | 3.24 | 3.34 | 3.01 | 1.02 | 0.41 | met |
| pd_current (uA, VDD plus VDDO with PD high, project's own) | at most 1 | 0.002 | 0.001 | 0.007 | 0.001 | 0.619 | met |
| noise_all (nV/rtHz, project's own, binding) | at most 40 | 29.2 | 25.2 | 35.2 | 23.3 | 37.3 | met |
| short_circuit (mA, larger of sink and source, project's own) | at most 20 | 11.7 | 13.8 | 12.8 | 11.5 | 11.9 | met |

The rows of the second load range, LP high, in the same run: the project's own, each with LP at the
pin through 1 kOhm and 10 kOhm to mid-supply, with 2 pF and 10 pF where the row says so, set by the
row's `at`. lp_switch and lp_switch_test toggle the pin themselves (low, high, low, 1 ns edges, PD low).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | fs_hot | Status |
|---|---|---|---|---|---|---|---|
| lp_supply_current (uA, 1.8 V, 27 C, 10 kOhm) | at most 100 | 89.5 | |  | |  | met |
| lp_swing_low (mV above VSS, 1.6 V, 10 kOhm) | at most 150 | 7.6 | 5.1 | 8.2 | 6.5 | 27.6 | met |
| lp_swing_high (mV below VDD, 1.6 V, 10 kOhm) | at most 150 | 20.6 | 19.8 | 25.4 | 15.6 | 20.8 | met |
| lp_thd (dBc, 1.0 Vpp, 10 kHz, worse of 2 and 10 pF) | at most -60 | -74.6 | -75.5 | -72.7 | -76.2 | -69.7 | met |
| lp_phase_margin (deg, five levels, worse of 2 and 10 pF, double injection) | at least 50 | 64.4 | 65.9 | 69.7 | 55.1 | 64.1 | met |
| lp_loop_gain (dB, lowest of five levels) | at least 60 | 78.6 | 81.4 | 75.2 | 81.2 | 67.6 | met |
| lp_gain_margin (dB, five levels, worse of 2 and 10 pF) | at least 10 | 13.9 | 13.7 | 15.3 | 12.6 | 14.3 | met |
| lp_peaking (dB, five levels, worse of 2 and 10 pF) | at most 3 | 0.58 | 0.00 | 0.27 | 0.63 | 0.51 | met |
| lp_settle_rise (us, 0.1 %, 10 pF) | at most 1.0 | 0.80 | 0.73 | 0.74 | 0.68 | 0.87 | met |
| lp_settle_fall (us, 0.1 %, 10 pF) | at most 1.0 | 0.69 | 0.80 | 0.83 | 0.58 | 0.78 | met |
| lp_switch (us, LP toggled, both directions, two input levels, 10 kOhm, 10 pF) | at most 10 | 2.49 | 3.08 | 4.06 | 1.51 | 3.10 | met |
| lp_switch_test (us, the same with TEST high, 10 kOhm, 10 pF) | at most 10 | 2.49 | 3.08 | 4.06 | 1.51 | 3.10 | met |
| lp_switch_glitch (mV, largest excursion in the 5 us after either edge, every copy, 10 kOhm, 10 pF) | at most 50 | 27.9 | 19.6 | 21.5 | 41.7 | 25.6 | met |
| lp_startup (us, worst of three events) | at most 10 | 0.92 | 1.26 | 0.93 | 1.02 | 0.95 | met |
| lp_test_mode (%, 17 x I(TPIN) against the active MN) | at most 15 | 0.04 | 0.22 | 0.09 | 0.03 | 0.11 | met |
| lp_tpin_screen (uA, 17 x I(TPIN) at 1.8 V, 27 C) | 17 to 70 | 30.4 | 27.3 | | 33.9 | 31.6 | met |
| lp_pd_current (uA, PD high in LP) | at most 1 | 0.003 | 0.001 | 0.008 | 0.001 | 0.647 | met |
| lp_mismatch_yield (share of 50 samples, 10 pF) | at least 0.96 | | 1.00 | |  | | met |

The startup bench integrates with Gear's method: with the trapezoidal rule the supply currents rang from
step to step after PD's release (in LP at ss_cold +-1.8 uA about a steady 8.7 uA, 10 us later) and the
current's settling read 5.16 us there (doc/failures.md).


The tpin_screen columns name the lock's corners, whose process is taken at the tester's condition (1.8 V,
27 C), so ss_cold and ss_hot are the same part; tpin_screen_mismatch runs its 50 samples at tt, ss, ff and
fs there, since the tester screens every part whatever process it landed at. The two planted faults of a
class-AB loop off by three (`tests/faults/classab_stack_one_finger.patch`, `classab_stack_nine_fingers.patch`,
each a slip in the NMOS stack's finger count, in the schematic and the drawing alike) leave the window at
every process corner, and their second entries, with LP high, leave lp_tpin_screen's window of 17 to 70 uA,
which holds the good parts. The third planted circuit fault, `tests/faults/miller_gn_one_unit.patch`, leaves one MIM
unit of four on GN in the schematic and the drawing; phase_margin catches it at ff_cold. The LP range's
planted faults: `lp_segment_switch_polarity.patch` drives the N segment's pass NMOS from park where pass
is meant, so that with LP high the pass gate and the segment's pull-down are on together and hold GN at
VSSO (lp_swing_low); `lp_zero_resistor_long.patch` draws the GN side's zero resistor at the GP side's
12 um (lp_gain_margin); `lp_phase_order.patch` swaps the two phases of the mode change's sequence at the
switches (lp_switch_glitch). Each fault's figure is in its `says` in `signoff/driver.toml`.

`signoff run signoff/core.toml` in the same run: zero DRC errors in KLayout's deck and in Magic's full
rules, LVS match for the six leaves, both planted layout faults caught by LVS, core_iq on the whole driver
(Magic's netlists as extracted, unmerged) and one row on each block drawn after the core, on that block
alone (see Layout):

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | fs_hot | Status |
|---|---|---|---|---|---|---|---|
| core_iq (uA, output quiescent current, six extracted cells) | 40 to 250 | 91.7 | 59.4 | 81.7 | 101.2 | 94.1 | met |
| inpair_offset (mV, aod_inpair alone, worst of 50 samples) | at most 8 | 1.84 | 1.96 | 2.06 | 1.65 | 2.21 | met |
| summing_mirror (uA, aod_summing alone) | 22.5 to 26.7 | 24.93 |  |  |  |  | met |
| bias_vbp_current (uA, aod_bias alone) | 9 to 11 | 9.93 | 9.59 | 9.85 | 9.98 | 9.88 | met |
| test_pin_isolation (nA, aod_test alone) | at most 10 | 0.008 | 0.004 | 0.043 | 0.013 | 0.035 | met |

`signoff run signoff/stress.toml` in the same run: the six cells' schematics with each finger's drawn
sa, sb and sd, limits of its own equal to the rows it copies (see Layout, Diffusion stress):

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | fs_hot | Status |
|---|---|---|---|---|---|---|---|
| test_mode_stress (%) | at most 15 | 0.41 | 0.25 | 0.31 | 0.49 | 0.28 | met |
| tpin_screen_stress (uA, 1.8 V, 27 C) | 50 to 200 | 88.9 | 80.8 | 80.8 | 98.1 | 93.6 | met |
| core_iq_stress (uA) | 40 to 250 | 88.6 | 56.5 | 79.3 | 96.6 | 92.0 | met |
| lp_test_mode_stress (%, LP) | at most 15 | 0.03 | 0.27 | 0.09 | 0.01 | 0.11 | met |
| lp_tpin_screen_stress (uA, LP, 1.8 V, 27 C) | 17 to 70 | 29.5 | 26.5 | 26.5 | 32.8 | 30.9 | met |
| lp_core_iq_stress (uA, LP) | 10 to 80 | 29.5 | 18.4 | 25.5 | 33.6 | 29.6 | met |
| offset_low_stress (mV, 0.2 V) | -8 to 8 | 0.20 | 0.20 | 0.17 | 0.23 | 0.33 | met |
| offset_mid_stress (mV, mid-supply) | -8 to 8 | 0.09 | 0.12 | 0.04 | 0.12 | -0.07 | met |
| offset_high_stress (mV, VDD - 0.2 V) | -8 to 8 | 0.05 | 0.12 | 0.01 | 0.08 | -0.17 | met |

So test_mode with the drawn diffusion lengths (test_mode_stress) stays within half a percent, and in LP,
where the replica copies the 34 middle fingers, within 0.3 %; the offsets with the drawn lengths stay
within 0.35 mV at the three levels; the first drawing's replica read 15.6 % at tt and 18.7 % at ss_cold
with its drawn lengths. msc, the stacks' source, and the VBP diode it copies in aod_bias have the same
drawn surroundings (0.414 per um each); before the diode was drawn, msc's extents alone had set the
stress's share of the quiescent current (6 %). The planted fault
`tests/faults/replica_own_diffusion.patch` (the replica on a diffusion of its own again) is caught by
test_mode_stress; LVS and every extracted row pass it.

Other figures of the same driver run, nominal devices:

| Figure | tt | ss_cold | ss_hot | ff_cold | fs_hot |
|---|---|---|---|---|---|
| output quiescent current (uA) | 92 | 59 | 82 | 101 | 94 |
| lowest unity-gain frequency over five levels (MHz) | 3.32 | 3.43 | 2.40 | 4.70 | 2.61 |
| slew rate, rising step (V/us) | 1.70 | 1.52 | 1.48 | 1.97 | 1.60 |
| start-up after IBIAS arrives last (us) | 0.57 | 0.96 | 0.62 | 0.85 | 0.59 |
| sink current into a short to VDD (mA) | 11.7 | 13.8 | 12.8 | 10.9 | 11.9 |
| source current into a short to VSS (mA) | 6.9 | 4.3 | 4.0 | 11.5 | 6.1 |
| loop gain at 0.3 V input (dB, noise bench) | 77.4 | 81.4 | 73.9 | 80.4 | 64.7 |
| summing mirror's VDS - VDSAT at 0.3 V input (mV, noise bench) | 47.1 | 48.4 | 46.7 | 46.4 | 46.6 |
| IBIAS's own current in power-down, through its diode (uA) | 10.0 | 10.0 | 10.0 | 10.0 | 10.0 |
| output quiescent current (uA, LP) | 30.4 | 19.2 | 26.1 | 35.2 | 30.0 |
| lowest unity-gain frequency over five levels (MHz, LP, 10 pF) | 2.52 | 3.84 | 2.08 | 3.50 | 2.06 |
| slew rate, rising step (V/us, LP, 10 pF) | 1.57 | 1.42 | 1.44 | 1.74 | 1.52 |

What the extraction of the four blocks drawn last changed was measured on commit a85a43e, before this
phase's changes to the loop measurement and the circuit, against their own schematics (`signoff sim` of loop, thd, step, noise and mc with aod_bias, aod_inpair, aod_summing and
aod_test as schematics, the core extracted; outside CI). The schematics carry the drawn sa, sb and sd and
no longer any estimated wire loads, so the difference is the drawn wiring. In the specification's range
the phase margin fell by 1.3 to 2.7 deg (worst 58.6 against 61.4 deg at ff_cold), THD rose by 0.1 to
0.3 dB, the loop gain rose by 0.2 to 0.4 dB, settling moved by at most 0.04 us, and the input noise fell
by 0.7 to 0.8 nV/rtHz. In LP the phase margin fell by 5.6 to 7.9 deg (worst 52.6 against 58.8 deg at
ff_cold, 10 pF); the extraction puts its largest loads on the input stage's tail node (455 fF, where
40 fF was estimated) and fold nodes (121 fF each, where 30 fF was); THD and settling
moved by at most 0.4 dB and 0.04 us. At ss_cold the 50 mismatch samples' offsets at the three levels
span -2.85 to 4.22 mV extracted and -5.19 to 4.55 mV on the schematics, and the LP range's worst sample
margin is 48.7 against 51.2 deg; the two sets of samples are not the same draws (a finger group of the
schematic is an instance of its own, the extraction's merged fingers one instance with mult), so these
compare as spreads only.

On a85a43e, against the run before that drawing (commit 6bb143b, where the four
blocks were schematics with estimated wire loads), the quiescent current fell from 96 to 92 uA at tt, the
worst phase margin from 60.3 to 58.6 deg and the worst LP phase margin from 59.1 to 52.6 deg (both at
ff_cold), and the worst of thd_mismatch went from -61.1 dBc (ss_cold) to -62.6 dBc (fs_hot) with the tail
switch's degeneration at 31.8 kOhm (doc/failures.md). The noise at fs_hot went from 37.7 to 37.3
nV/rtHz.

The verdicts of the core, driver, stress and top runs are SIGNOFF PASS: every binding row and every row of
the project's own is met, the eight planted circuit faults of the driver (two of them the loop faults' LP
entries), the two layout faults of the leaves, the antenna and placement faults of the top cell and the
stress fault are caught, and
`signoff/pending` is empty. The sign-off notes that some operating points come from ngspice's transient
fallback; the loop, noise and mc benches check each such point (output within 20 mV of the input, both
output devices conducting) before they give a figure, and func settles for 4 us before its first pixel.
The idle point's window is its load range's, 40 to 250 uA with LP low and 10 to 80 uA with LP high, the
range read from the run's own LP pin against VDD; a pin between 20 and 80 % of VDD gives no figure. The
testmode bench takes the replica's ratio the same way (1:50, or 1:17 in LP). The lp_switch bench toggles
LP low, high and low with PD low, in three copies of the driver (input at mid-supply, at 0.5 V, and at
mid-supply with TEST high), and times each edge until the output stays within 1 mV of its hold's final
value, and reads the output's largest excursion from that value in the 5 us after each edge
(lp_switch_glitch).

The loop and mc benches break the loop in the feedback wire (`bench/breakpoint.inc`) and take the
return ratio by double injection (Tian's method): one AC run with the series voltage source driven, one
with the current source into INN driven, both at 0 V and 0 A DC so the operating point stays, and
T = (T_v T_i - 1)/(T_v + T_i + 2) from the two (`measure/loop.py`). A voltage injection alone reads the
loop loaded by one side only, and read the LP phase margin 8 deg high at ss_cold with 10 pF, where the
input pairs' capacitance loads OUT. The gain margin is the return ratio's attenuation where its phase
reaches -180 deg, and the loop bench also drives the closed follower at INP for the peaking of OUT/INP
above its low-frequency value, at the same five levels.
`bash .ci/run` took 31.8 minutes of wall time on 8 cores in that run, and 201.8 minutes of user time. The
four configurations ran at once: the driver's took 28.9 minutes (its rows 23.3, its planted faults 5.6),
and the tests took 5.4 minutes beside them. The same simulations took 158.2 minutes of user time in an
earlier run on this machine, so its speed sets most of the wall time.
The four drawn blocks made each simulation of the driver about half as long again as with their
schematics (one THD run at tt: 14.7 s of analysis against 9.9 s), and the first whole run of the
driver's rows with them took 22.7 minutes. Two changes that leave every figure as it was brought it
back: the merge drops the shorted dummies, which carry no current, as LVS drops them, and the THD bench
settles 50 us before its two measured periods where it settled one period (the same figures to the
printed digit at the five corners, both ranges). Before, the THD bench went from four measured periods
to two, the test pin's leakage got a deck of its own and the test-mode deck runs 10 us, each with the
same figures.

`make crossed` runs every bench once, outside CI, at the 37 crossings of the specification's ranges that
the lock leaves out (`bench/crossed.toml`: process, 1.6 or 1.98 V, -40 or 85 C, passives low or high). On
commit c287007, before the third review's repairs, every binding row and every row of the project's own
was met at each of them, with the extracted core and nominal devices; `doc/crossed_corners.md` gives the
worst figures and where they fall. It was not run again on this core.

## Open items

`signoff/pending` is the one list of what is not met yet, and it is empty. The design failures met so
far, with their causes and fixes, are in `doc/failures.md`; the design reviews' cases are in
`doc/design_review.rst`, and `doc/review.md` gives the run that shows each finding of the plan's review.
Open there: R13 (the model drops the loop levels within 0.2 V of mid-supply, so it does not see the
input pairs' hand-over), R17 and R19 (phase margin against load capacitance and THD against frequency,
for the datasheet), R23 and P8 (the documents and the model's agreement beyond the THD row's
condition). R20 to R22 and P7 (supplies a chip's grid can reach, the antenna rule, the views a flow
accepts) are closed by the top cell's floorplan, `make antenna` and `make place`.

Met but open:
- the output Iq still rises with the supply by more than the 20 % of its 1.8 V value that the
  architecture aims at: 24.5 % at tt and 31.7 % at ss_cold from 1.6 to 1.98 V (28.8 and 36.6 % in LP;
  idd bench, extracted, on 22ef884). The PMOS stack's sink now sits under a cascode; most of the rest is the
  floating pair's own VDS, and a floating pair at 1 um, which reached 18.9 % at tt, cost 6 deg of LP
  phase margin (design review R18, doc/failures.md);
- the LP supply current is inside the row's 100 uA but over the architecture's budget of 80 uA: the
  input tail and the summing sources run at half their current in LP, and the hand-over divider's
  6.1 uA does not scale;
- the model and the datasheet do not cover the LP range yet, and the crossed corners and the sweeps were
  not run with it;
- the summing sources and the cascode bias diodes are copies across two cells that keep different
  surroundings (see Layout): their currents and headrooms are within a few percent of the design, and
  no row depends on those ratios within its margin, but their stress is not matched;
- aod_bias is a third wider than it needs: the mirror row's and the limit copy's diffusion ends (20 um
  and 46 um) set its width, and shorter ends would hold the stress tolerance.

The model's THD sweeps (`doc/sweeps.md`) record where it parts from the transistors by more than 6 dB. At
0.2 Vpp it reads 6 to 15 dB more distortion than they show, because its pulses cut off more sharply than
the real devices. At 1.4 Vpp on a 1.6 V supply, where the output comes within 0.1 V of a rail, it reads
12 to 13 dB less at ss_cold and ss_hot and 9 dB more at fs_hot, because its tracking term takes the loop
gain only at the loop bench's levels, which stop 0.3 V from the rails. The sweeps and the crossed corners
(`doc/crossed_corners.md`) were made on the core before the repairs of the third review, and were not
run again on this one.

## Layout

`layout/draw_core.py` draws the six leaf cells from layers with klayout.db (`make layout` writes
`build/layout/CELL.gds`; no GDS is committed). Every device is unit fingers in rows, one kind of device on
one body a row, each row in its own tap ring, every finger vertical; every poly resistor is unit segments
of the kit's res_high_po side by side in a row of their own, with a dummy segment at each end and the
series joints bridged in met1. Every finger that a row depends on matching sits in continuous diffusion
with the surroundings of what it copies. In the core (aod_output and aod_classab, drawn first):

- MN is 100 fingers of 6 um by 1 um on one diffusion, two shorted dummies at each end, with the replica
  as two more such fingers about one NREP drain (VSSO-NREP-VSSO) in the middle of the same diffusion:
  12 um2 of replica for matching, ratio 1:50. Its two segments differ only in their gate nets: mn, the
  17 fingers on each side of the replica on GN, which stay in LP (ratio 2 of 34, 1:17, common-centroid
  about the replica), and mns, the 33 outer fingers at each end on GNS, which LP takes to VSSO.
- MP is 32 fingers of 4 um by 1 um with two dummies at each end, so that the PMOS stack's diode in
  aod_classab is a pair of MP's fingers about one drain, with two dummies at each end and the body's
  diffusion carried on 16.05 um beyond them. Its segments: mp, the 12 middle fingers on GP, and mps, the
  10 outer ones at each end on GPS. The extension puts the diode's stress halfway between MP's mean over
  all 32 fingers (outside LP) and over the middle 12 (in LP), 0.02 per um from each.
- In aod_classab the PMOS stack's sink and the NMOS stack, six fingers of MN's size each, share one row in
  pairs about a drain, sink and stack as A B B A A B, with two dummies at each end and the body's
  diffusion carried on 26.55 um beyond them: enough to give them the mean length-of-diffusion stress of
  the MN array. A longer end strip stands where eighteen more dummies would, since every drawn dummy is
  a transistor in each simulation of the extracted netlist. The stack's floating PMOS pair has three
  dummies at each end for the floating pair's mean stress (four fingers, two dummies a side); the floating
  NMOS fingers and the stack's floating NMOS finger each sit on a diffusion of their own, alike. The stack's
  source msc, a copy of the undrawn bias diode, is two fingers with a dummy at each end (sa 2.9 um,
  sb 5.35 um), the nearest a drawn pair comes to the models' reference surroundings of 3 um that the
  diode's schematic has. Its LP copy msc2 (one finger of 8 um by 2 um) sits on a diffusion of its own
  with both strips carried on to 3 um, the reference surroundings themselves; its drain switch lpsc
  shares the row of offp, each on a diffusion of its own.
- The floating PMOS fingers, whose wells are tied to their sources (GP for the floating pair, SP for the
  stack), have a row and a well each; the power-down switch of the floating pair's drains (R10) has its
  NMOS beside the floating NMOS fingers and its PMOS in a GP well of its own. The short-circuit clamp of
  GN (R9) sits on the power-down clamp's row in aod_output, and so do the LP switches: the NMOS ones
  on that row, the PMOS ones on the row of the GP clamp, each on a diffusion of its own (sa = sb =
  0.45 um, as the clamps).

In the four blocks drawn after the core:

- aod_inpair: each input pair is cross-coupled over two rows, fingers in pairs about a shared drain,
  A B B A over B A A B (the NMOS pair as 16 fingers of 7.5 um by 0.5 um a side, the PMOS pair as 48 of
  10 um by 0.35 um), so that each device's fingers take every position of the diffusion once; the NMOS
  pair's dummies carry the tail net on, so its diffusion runs past them. The tail switch is the PMOS
  pair's finger (16 of them) in the same TP well, with the pair's mean stress (0.161 per um against
  0.161); the tail mirror is one row, A B B A B A A B. The hand-over divider is 18 equal segments of
  15 um, VREF at the joint five segments above its foot, which keeps its 5/18 exactly; the switch's
  degeneration is two more 15 um segments at the end of the divider's row, 31.8 kOhm at tt
  (doc/failures.md: the THD on mismatch set it once the stage was drawn).
- aod_summing: the NMOS mirror, the PMOS sources and both cascode pairs are common-centroid rows,
  A B B A B A A B, with dummies. The floating current source sits in rows like those of the class-AB
  pair it copies (four PMOS fingers on one diffusion with two dummies at each end, each NMOS finger on a
  diffusion of its own), so its mean stress equals theirs. The degeneration resistors are two 5.73 um
  wide segments a side, interleaved A B B A, 713 ohm a side at tt.
- aod_bias: the NMOS mirror's units (1 um by 2 um fingers in pairs about a drain, a 4/2 unit two
  pairs) share one diffusion, common-centroid about the reference's pairs. The VBP diode and its two
  copies are pairs of fingers each on an island of its own with a dummy at each end, the surroundings
  of msc, the class-AB stacks' copy in aod_classab (0.414 per um for all of them); the VBPT diode has
  the surroundings of the input tail that copies it (0.507 per um). The short-circuit limit's copy of an
  MN finger (0.42 um by 1 um) lies in a long narrow diffusion with a dummy held off by its gate, its
  stress halfway between MN's over all its fingers and over the 34 of LP. VCP's resistors are six equal
  segments, two always in series and four that a PMOS switch shorts outside LP, so that VCP's drop stays
  the same at a third of the current.
- aod_test: the test inverter and the transmission gate (two fingers of 10 um by 0.5 um about the NREP
  drain, the pin on the outer strips) in two short rows.

Cross-cell copies whose error moves only a bias current or a headroom stay with the models' reference
surroundings instead: the cascode diodes of VCP and VCN (the summing cascodes sit at 1.69 and 1.21 per
um in their own pairs' rows) and the summing sources against the VBP diode (0.50 against 0.41 per um,
about 1.5 % of their current). `layout/draw_core.py --diffusion` prints every pair.

Strips and gates go to met2 tracks, each ending 0.3 um past its last tap, tracks to one met3 spine a net,
and the spines of the ports run down to the cell's lower edge and carry the labels. OUT, VSSO and VDDO carry the short-circuit limit of 20 mA within the DC current density of the
kit's tech LEF (sky130_fd_sc_hd's, stated at Tj = 90 C, which covers 85 C): 7.5 um tracks of met2 (2.8
mA/um, 21 mA), 3.5 um spines of met3 (6.8 mA/um, 23.8 mA), and strips of 0.6 um met1 (1.68 mA, against
the 1.25 mA that one of MP's 16 drain strips takes at 20 mA). The Miller capacitors are four groups of
MIM units of 20 x 20 um each: GP to ZP and to KP (two units each), GN to ZN (three) and to KN (one),
stacked left of the spines. Each group's top plate (met4) and bottom plate (met3, through a met4 strap
below the units) run to their nets' spines over the spines between. The LP zero resistors, res_high_po
0.35 um wide, 12 um from ZP and 3 um from ZN to OUT, stand upright over the MIMs on the substrate, with
met4 straps from their heads to the spines in the same way. One ground a cell: VSSO in aod_output, VSS in the other five.

Magic reads poly under the resistor marker (66/13), inside rpm (86/20), psdm and npc, as the body of a
res_high_po, and the poly beyond it as the contacts; the length of the marker is the l it writes.
Magic extracts any such resistor 0.34 to 0.36 um wide as sky130_fd_pr__res_high_po_0p35, the kit's
fixed-width card, so the schematic names that card as well. With the model header that the sign-off
writes it reads the same as the generic res_high_po of 0.35 by 12 um: 12.90 kOhm at tt and 27 C, 14.66
kOhm at ss_hot and 11.08 kOhm at ff_cold (one-resistor ngspice runs).

| Cell | KLayout DRC | Magic DRC | LVS | Area (um2) | Wiring (fF) |
|---|---|---|---|---|---|
| aod_bias | 0 | 0 | match | 30422 | 729 |
| aod_inpair | 0 | 0 | match | 13614 | 934 |
| aod_summing | 0 | 0 | match | 13083 | 734 |
| aod_classab | 0 | 0 | match | 18379 | 454 |
| aod_output | 0 | 0 | match | 41071 | 1967 |
| aod_test | 0 | 0 | match | 708 | 54 |
| ale_output_driver (top) | 0 | 0 | match | 139819 | 5442 |

The re-drawing for diffusion stress and the 20 mA metal took aod_output from 12474 to 22995 um2 and
aod_classab from 5548 to 12590 um2 (most of it the long stack rows and the wide tracks). The LP range's
segments, switches, two more MIM groups and resistors then took aod_output to 35218 um2 (eight more nets
and their tracks and spines, and two rows of small devices as tall as their 7.5 um OUT and rail tracks),
and aod_classab to 15043 um2 (msc2's row and the longer PMOS stack row). On that drawing `signoff run
signoff/core.toml` passes: both DRC decks clean, LVS matched, replica_on_out caught, and core_iq 104.6,
59.0, 84.6, 129.0 and 109.0 uA at tt, ss_cold, ss_hot, ff_cold and fs_hot.
The mode change's sequence (fifteen devices and five more nets in the switch rows) then took
aod_output to 41071 um2, and the cascode under the PMOS stack's sink, a row of its own with its diode,
took aod_classab to 18379 um2. The switch's two resistor units in the divider's row took aod_inpair
from 15615 to 13614 um2, and the top cell in two rows went from 187750 to 139819 um2. Wiring is the sum
of the capacitors in each cell's extraction (Magic, `make merged` and `make merged-top` on 22ef884);
the tracks' ending at their last tap took it down in every leaf. In the top cell's extraction GP, GN
and OUT carry 386, 466 and 482 fF of wiring, against 420, 555 and 536 fF for the one-row top cell of
7afd7cf.

`signoff/core.toml` checks the six leaves (KLayout's deck and Magic's full rules, netgen LVS, C-only
extraction), runs core_iq on the whole driver with the six extracted (`bench/core.sp`) and one row on
each block drawn after the core, on that block alone with its neighbours' nodes held by the bench
(`bench/cell_*.sp`): inpair_offset (the pairs' offset at mid-supply, 50 mismatch samples at every
corner, the specification's 8 mV), summing_mirror (the NMOS mirror's current at tt, 22.5 to 26.7 uA,
the design's window), bias_vbp_current (the VBP line, 9 to 11 uA) and test_pin_isolation (the pin's
leakage with TEST low, 10 nA). `signoff/driver.toml` gives every leaf its layout, so every driver row
runs on the six extracted cells too,
through the `extracted` key of each cell: Magic's netlist with every group of parallel fingers (same
model, size, gate, body, and drain and source in either order) written as one instance with m and mult
equal to the group's size, its junction areas the mean of its fingers' (`layout/merge_parallel.py`,
tests/test_merge_parallel.py). The sign-off matches that netlist against the schematic as it does its
own. Magic writes MN's 100 fingers, MP's 32, the dummies and the switches as 161 transistors in
aod_output, and the merged netlist holds 34 instances (shorted dummies dropped, as LVS drops them), the
segments of MP and MN apart by their gates; unmerged, a THD run of the whole driver on the first re-drawing (then
with twenty dummies at each end of the stack row) took 2.4 times as long as on the drawing of 50 wider
fingers before it. The merged and the unmerged netlists gave the same THD, test-pin error and screen
current at tt, and the same phase margin and loop gain at tt and ff_cold, to every printed digit.
`signoff extract signoff/core.toml CELL` matches one cell and writes `build/extracted/CELL.spice` in
seconds, for use while drawing. Two planted layout faults are caught by LVS:
`tests/faults/replica_on_out.patch` straps the replica's drain to OUT's track, and
`tests/faults/inpair_drain_swap.patch` puts one drain strip of the NMOS input pair (two fingers of the
INN side) on DNP's track.

### Top cell and views

`layout/draw_top.py` reads the six leaves' GDS and places them in two rows about a channel of met2
tracks, each leaf's port edge on the channel, so that the signal runs left to right along the upper row
and back along the lower one:

| Row | Leaves, left to right | Orientation |
|---|---|---|
| upper | aod_test, aod_inpair, aod_summing, aod_bias | as drawn, ports down |
| lower | aod_classab, aod_output | aod_classab turned about, aod_output mirrored, ports up |

aod_classab's spines then sit under aod_summing's, and GP and GN run 137 and 150 um along the channel
(310 and 579 um before, in one row). The channel holds one met2 track for each net that joins two leaves
or reaches a pin (0.4 um, 1.0 um for VDD and VSS), centred on the met3 routing grid of the kit's tech
LEF (pitch 0.68 um, offset 0.34 um); met3 stubs run from each leaf's port edge to its track. No stub of
one row crosses another net's stub of the other, and `draw_top.py` stops if one would. The supplies are
met4 stripes over the whole height, the pins a chip's grid straps:

| Stripe | Width (um) | Over | Joined to |
|---|---|---|---|
| VSS, VDD | 3 | aod_inpair's rows and aod_classab's | the channel's VSS and VDD tracks |
| VDDO, VSSO | 8 | aod_output's rows, clear of its MIM units, and aod_bias | aod_output's 7.5 um met2 tracks of VDDO and VSSO |
| VSS, VDD | 3 | aod_output's and aod_bias's rows | the channel's VSS and VDD tracks |

Each join is a stack of via2, a met3 patch and via3, which `draw_top.py` keeps clear of all other met3.
The kit's tech LEF allows 6.8 mA/um of met4 (Tj 90 C, which covers 85 C), so an 8 um stripe carries
54 mA against the output's 20 mA limit. The signal pins are met3 at the left edge over their tracks'
ends, 0.36 um high so that neighbours 0.68 um apart keep met3's 0.3 um spacing; OUT leaves at the lower
edge down its 3.5 um spine through aod_output, and its stub there is its pin. VSS and VSSO both tap the
substrate, so the substrate marker (81/53) lies over aod_output's corner: Magic then extracts that part
of the substrate as a net of its own, VSSO's. Without the marker LVS reports VSS and VSSO shorted.

`signoff/top.toml` holds the top cell alone (a listed parent hides its children's layouts in any other
configuration): DRC in both decks, LVS against `spice/ale_output_driver.spice` with the leaves'
schematics, the extraction (merged as the leaves' are), the LEF check, the committed views against
their rebuilt copies, and one row on the whole drawn driver, function_top (the video staircase at tt,
the function_tt row's 10 mV). `make merged-top` draws and extracts the top cell; the configuration's
var `merged` names its merged netlist, and is left empty for the extraction that writes it.

`make views` writes the integrator's views into `build/views/` (`layout/views.py`), and `views/` holds
the committed copies, which `signoff/top.toml` compares with them:

| View | File | Made by |
|---|---|---|
| LEF abstract (CLASS BLOCK, signal pins on met3 with direction and use, supplies as met4 POWER and GROUND pins, li1 to met4 obstructed but for the pins) | `views/ale_output_driver.lef` | Magic, `lef write -hide`, its obstruction rewritten by `layout/views.py` |
| Verilog stub with no behaviour, the four supplies first and under `USE_POWER_PINS` as in the kit's SRAM macros, the signals in the top netlist's order | `views/ale_output_driver.v` | `layout/views.py` |
| xschem symbol, inputs left, the rest right, in the top netlist's order | `views/ale_output_driver.sym` | `layout/views.py` |
| top netlist, `spice/ale_output_driver.spice` and the six leaves' netlists in one file | `views/ale_output_driver.spice` | `layout/views.py` |

The symbol's `spice_sym_def` includes the top netlist from the symbol's own folder, found as xschem finds
the symbol, so `views/` goes on `XSCHEM_LIBRARY_PATH` and the symbol is placed by its bare name. Without
it xschem would write an empty `.subckt ale_output_driver`, which ngspice keeps in place of the real one.

`tests/test_views.py` reads the stub in Yosys and Icarus with and without `USE_POWER_PINS`, netlists the
symbol in xschem with the top's twelve pins in order, and simulates that netlist with the kit's models at
tt as a follower (INP at mid-supply, 1 kOhm and 30 pF to VSS). OUT must settle within 5 mV of INP, and
does within 0.03 mV. An empty subcircuit leaves it 900 mV under.

`make place` builds the views and places the LEF abstract on a small chip of its own in OpenROAD, as an
integrator's OpenLane flow on sky130 would (`layout/place.tcl`, run by `layout/place.py` in
`build/place/`). The top `layout/place_top.v` ties every pin of the macro to a chip pin or a supply net.
The macro is fixed with rows cut 10 um about it, the power grid carries the kit's OpenLane straps (met4
vertical, met5 horizontal, all four supplies in each group), and a macro grid joins the met5 straps to
the macro's met4 supply pins. The signal nets are routed globally and in detail, then checked for
antennas. The run fails on any supply the grid does not reach (a blocked pin, an open net in
`check_power_grid`, no via on the pin), pins off the track grid, a routing or antenna violation, an
error, or a step that did not run, and prints a table of supplies, nets and violations.
`tests/test_place.py` holds the verdict on logs in `tests/cases/` and runs OpenROAD once on a small
abstract.

### Integration

| Item | What the chip's flow does |
|---|---|
| outline | 377.08 by 370.795 um, origin at the lower left corner, on a multiple of 0.68 um in y so that the pins lie on met3 tracks |
| halo | 10 um of no standard cells about the outline (the placement test's) |
| layers over the cell | met5 only: li1 to met3 are obstructed over the whole outline, met4 everywhere but on the six stripes |
| grid | met5 straps across the cell, via4 down to the stripes; VDDO and VSSO carry up to 20 mA, which two 1.6 um straps over each 8 um stripe carry (five via4 cuts a crossing at the tech LEF's 2.49 mA) |
| supplies | VDD, VSS, VDDO and VSSO are four pins; the chip ties VDDO to its VDD and VSSO to its VSS at the pads, on straps of their own, so that the output's current stays off the core's rails |
| analog pins | INP, INN, OUT, TPIN and IBIAS are left as the macro has them: no buffer, no port repair, no resizing (set_dont_touch on their nets); a flow's port buffering once put a digital buffer on OUT |
| control pins | PD, TEST and LP drive gates only (the LEF's ANTENNAGATEAREA); the chip's router answers for the antenna rule on its wires to them |

### Antenna check

The sign-off's DRC leaves the antenna rule aside, so `make antenna` runs Magic's antenna check
(`layout/antenna.py`) on each drawn leaf and on the top cell, and fails on any violation. It prints a
cell's count of violations, then each violation's gate net, plane, ratio against the limit and gate.
Magic prints a violation only after `antennacheck debug`, and a violating run otherwise ends as a clean
one does, so the script also lists the areas that Magic marks as feedback and fails when they and the
printed violations disagree, when the log holds an antenna line it cannot read, or when Magic stops
before the script's end.

Magic checks each net once, from the first gate it meets, through the net's metal up to the plane in
question. Where a net's pieces join only on a higher metal, the pieces under its other gates go
unchecked: in a leaf, a gate's track in its row meets the net's other rows only on the met3 spine. So
the script weighs every piece as well, in KLayout: for each layer from poly to met4 it joins the
layers up to that one, and any piece that carries a gate and no source, drain, tap or diode must keep
its sidewall area (perimeter times the layer's thickness) within the layer's ratio times the gate's
area, both from the kit's Magic tech file (50 for poly, 75 for li, 400 for met1 to met4). On the
drawing of c95c01c it found PARK's met2 track under xpassu2 in aod_output at 699.7, which Magic's run
had passed; xpassu2 is now 1 um wide, 293.9 on 22ef884 (`make antenna`, extracted connectivity of
the drawn layout). `tests/test_antenna.py` holds both checks to a gate on 200 um of met1 (Magic
962.45, the pieces 962.26, by hand 962.26), the kit's diode clearing it, and two gates joined on met2
alone, the long wire on either.

### Diffusion stress

Magic's extraction writes no sa, sb or sd, so every extracted netlist, and with it every row of
`signoff/driver.toml` and `signoff/core.toml`, gives each finger the kit models' reference surroundings:
a finger at the end of a diffusion looks like one in its middle. The drawn cells' schematics therefore
carry each finger's drawn sa and sb (gate to the ends of its diffusion) and sd (the strip between gates);
netgen's sky130 setup ignores them, so LVS still matches. `layout/draw_core.py --diffusion` reports the
extents of every drawn finger and the mean stress of each matched group; `tests/test_stress.py` holds
the schematics equal to the drawing, finger by finger, and each copy's mean stress within 0.04 per um of
what it copies: outside LP against the whole arrays, in LP against their LP segments. `signoff/stress.toml` stands in for the extraction there: it simulates the schematics
with their drawn extents at the five corners, with limits of its own equal to those of the rows it
copies (test_mode_stress, tpin_screen_stress, core_iq_stress, their LP copies, and the offset at the
mismatch row's three input levels, offset_low_stress, offset_mid_stress and offset_high_stress, which a
stress difference between the halves of the input pairs, the summing mirror or its sources would show
as a systematic offset). Its planted fault
`tests/faults/replica_own_diffusion.patch` moves the replica into a row of its own, in the drawing and in
the schematic's extents alike. On a patched copy LVS still matched and the extracted test_mode read as
before (0.05 % at tt and 0.23 % at ss_cold, `signoff sim signoff/driver.toml testmode`), but
test_mode_stress fails.

`doc/layout.png`, the top cell with its six leaves, is drawn by `make layout-png`, which runs
`klayout -zz -r layout/plot_layout.py`.

![The drawn top cell](doc/layout.png)

Sizes live in the tables at the top of `layout/draw_core.py`: `DEVICES` holds each schematic device as
(kind, w, l, fingers, d, g, s, b), `ROWS` the rows of each cell from the bottom (the shorted dummies at
each end, then the fingers in order; `name:k` takes k of a device's fingers), `MATCHED` the copies and
what they copy, `MIMS` the capacitor units, `RESISTORS` the poly resistors (ends, width, one segment's
length, segments) and `PORTS` the .subckt lines. A change of the schematic is a change of these tables,
and of the extents that tests/test_stress.py compares.

## Model

The model in `model/` (numpy and scipy) gives the driver's offset, gain error, input noise, crossover
distortion and efficiency from block runs made at the same corner. Its command bench `model` runs four
decks through the corner's header and the cells' netlists: `model/blocks.sp` (idle supply currents from a
transient, then a slow input ramp down to 50 mV above VSS, up to 50 mV below VDD and down again, with the
load and with its resistor lifted) and the decks of the loop, noise and thd benches. It prints the model's
figures beside the transistors' THD at the THD row's condition, so one run holds both sides of
model_agreement.

- Each output device's current over a period of the load current is its floor plus a cosine pulse of
  reduced conduction angle alpha, set by the quiescent current, the device's current at the opposite peak
  and at its own peak, all read from the ramp. The harmonics of a pulse are the Fourier expressions of
  C. Enz and V. Kopta, "RF Power Amplifiers", lecture 11 of "Low-power Radio Design for the IoT",
  section "Reduced Conduction Angle" (`model/classab.py`).
- The load carries I(MP) - I(MN). MN's pulse comes half a period after MP's, so its n-th harmonic enters
  with (-1)^n and the even orders cancel as far as the two halves match.
- Each harmonic over the fundamental is divided by the return ratio of the output devices,
  (1 + gm_out Z_L(nf)) (1 + T(nf)). T is the loop gain at mid-supply from the loop run, Z_L the load, and
  gm_out the output stage's transconductance at idle, from the ramp. The first factor is the local loop
  that the Miller capacitors close round MP and MN; the two capacitors are equal, so the drive is the mean
  of the two gate voltages.
- The input stage adds the offset against common mode (the ramp without the load resistor) and the tracking
  error v'/(2 pi f_u(v)), with f_u the loop's gain-bandwidth product at 100 kHz, taken from the loop runs at
  the levels at least 0.2 V from mid-supply, where one output device carries the load.
- Efficiency is the load power over VDD times the mean of the core's idle current and MP's pulse, through
  `measure/efficiency.py`, at 1.4 Vpp and 1 kHz.
- Offset is read at mid-supply, gain error is 1/(1 + T) at 1 Hz, and noise is the .noise run at 10 kHz.

Model figures of the same driver run (model; the transistors' THD from the six extracted cells):

| Figure | tt | ss_cold | ss_hot | ff_cold | fs_hot |
|---|---|---|---|---|---|
| THD, model (dBc, 1.0 Vpp, 10 kHz) | -76.8 | -75.8 | -72.8 | -78.7 | -70.9 |
| THD, transistors in the same bench (dBc) | -73.5 | -71.2 | -69.4 | -78.1 | -71.6 |
| crossover term alone (dBc) | -78.0 | -78.7 | -74.1 | -82.1 | -74.7 |
| input-stage terms alone (dBc) | -85.8 | -81.0 | -80.8 | -82.4 | -74.5 |
| conduction angle, MP and MN (deg) | 190, 186 | 187, 182 | 188, 186 | 191, 187 | 188, 191 |
| efficiency (%, 1.4 Vpp, 1 kHz) | 34.1 | 44.1 | 41.9 | 29.8 | 39.6 |
| offset at mid-supply (mV) | -0.04 | -0.03 | -0.08 | -0.02 | -0.12 |
| gain error (%) | 0.023 | 0.019 | 0.047 | 0.012 | 0.061 |
| input noise at 10 kHz (nV/rtHz) | 29.2 | 25.2 | 35.2 | 23.3 | 37.3 |

`make sweeps` runs the model bench at every corner and takes the model's THD against amplitude (0.1 to
1.4 Vpp at 10 kHz) and frequency (1 to 100 kHz at 1.0 Vpp), with transistor runs at the ends of each
sweep as a check. It takes a few minutes, too long for CI, and writes `doc/sweeps.md` and
`doc/sweeps.csv` with the command and the commit that made them, failures included.

## Running it

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3.11 with venv, and
`signoff`, the project's sign-off command, which runs the benches at every corner and holds each figure to
the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. The drawn core needs
Magic, netgen and KLayout, the views' tests xschem, Yosys and Icarus, and the placement test OpenROAD.
The sign-off does not check antennas: `make antenna`, Magic's antenna check on every drawn cell and the
top cell, stands in for it, and CI runs it with `make place` before the sign-off. `make layout` runs `$PYTHON_EXE`
(else the `python3` of `build/venv`, which `requirements.txt` gives KLayout's module); `make merged`
draws, runs `signoff extract signoff/core.toml` on the six leaves and merges each extracted netlist's
parallel fingers into `build/merged/CELL.spice` (`layout/merge_parallel.py`); `make sim` and `make
signoff` run it first, since the driver's rows simulate the extracted cells. `make merged-top` does the
same for the top cell, and `make views` writes the LEF, the Verilog stub, the symbol and the top netlist
into `build/views/`; `make signoff` runs both. `make antenna` draws and runs the antenna check, `make
place` the placement test.

On a fresh machine these two commands do all the set-up (each makes the Python environment in `build/venv`
from `requirements.txt` when it is missing):

```
make sim     # the driver's benches at the typical corner
make test    # the tests of the measurement code and the benches' scripts
```

`make signoff` runs `signoff run` whole on every configuration in `signoff/`, the four at once, each
printed when all have ended, as CI does; `bash .ci/run` is CI itself, and runs `make test` beside the
antenna check, the placement test and the sign-off, printing the tests' log after the sign-off's. After `make signoff`, `make datasheet` runs three short benches at tt and rewrites the
tables and plots of `doc/datasheet.md`, as its last section describes. `make crossed` runs every bench
at the crossed corners (about 11 minutes). While designing, `signoff sim signoff/driver.toml BENCH
--corner tt` runs one bench at one corner.

## Project tree

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: `aod_bias`, `aod_inpair`, `aod_summing`, `aod_classab`, `aod_output`, `aod_test`, and the top level `ale_output_driver` |
| `bench/` | plain ngspice decks, one a bench, the post scripts that read their raw files, and `crossed.toml`, the crossed corners |
| `measure/` | raw-file reader, THD, settling, loop margins, efficiency, worst-case picker and the check of probe copies |
| `model/` | the Python model of the driver, its command bench (`bench.py`, `blocks.sp`) and the sweeps (`sweeps.py`, `thd_point.sp`) |
| `tests/` | pytest cases with known answers; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| `signoff/` | `driver.toml`, the locked `driver.limits.toml`, `core.toml` for the six drawn leaves, `top.toml` for the top cell and its views, `stress.toml` for the drawn cells' diffusion stress, and `pending` |
| `layout/` | `draw_core.py`, the drawing of the six leaves, `draw_top.py`, the top cell, `views.py`, the integrator's views, `antenna.py`, the antenna check, `place.tcl` and `place.py`, the placement test with its top `place_top.v`, `merge_parallel.py`, the merge of the extracted netlist's parallel fingers, and `plot_layout.py`, the picture |
| `views/` | the integrator's views of the top cell, as `make views` writes them: LEF, Verilog stub, xschem symbol, top netlist |
| `doc/` | datasheet with its generator `datasheet.py` and plots, crossed corners, sweeps, failures, design review, picture of the layout |
