# Crossed corners

The sign-off holds the driver at the lock's five corners. The specification's ranges allow more: any of
the five process corners (tt, ss, ff, sf, fs), a supply from 1.6 V to 1.98 V, a temperature from -40 C to
85 C, and the poly resistors and MIM capacitors at their low or high corner. Their ends cross in 40 ways,
of which the lock holds three (ss_cold, ss_hot, ff_cold). `bench/crossed.toml` lists the other 37 under
names such as `sf_1v6_cold_high` (process, supply, temperature, passives), and includes the driver's own
configuration, so every row and bench is the sign-off's.

`make crossed` runs every bench of the driver once at each of the 37 (idd, swing, loop, step, thd,
testmode, func, startup, noise, the mc bench with nominal devices, and the model) through `signoff sim`,
and leaves the figures in `build/signoff/crossed/spec/values.csv`. It takes about 11 minutes on 8 cores
and is not part of CI. Mismatch is not drawn there.

## Results

The figures below are from `make crossed` on commit c287007. aod_classab and aod_output were simulated
from their extracted netlists (capacitance only), and the other four blocks as schematics with estimated
wire loads. The last column is the worst of the lock's five corners in the CI run given in the README, on
the same circuits.

Every binding row and every row of the project's own was met at all 37 crossings, so no block was mended
and no row was added.

| Row | Limit | Worst of the 37 | Where | Worst of the lock's corners |
|---|---|---|---|---|
| swing_low (mV above VSS, 1.6 V) | at most 150 | 28.7 | fs, 1.6 V, 85 C, high | 28.6 (fs_hot) |
| swing_high (mV below VDD, 1.6 V) | at most 150 | 90.5 | sf, 1.6 V, 85 C, high | 86.6 (ss_hot) |
| thd (dBc, 1.0 Vpp, 10 kHz) | at most -60 | -70.7 | sf, 1.6 V, 85 C, high | -70.7 (ss_hot) |
| phase_margin (deg, worst of five levels) | at least 50 | 59.7 | fs, 1.98 V, -40 C, low | 59.8 (ff_cold) |
| settle_rise (us, 0.1 %) | at most 1.0 | 0.69 | fs, 1.6 V, 85 C, high | 0.68 (ss_hot) |
| settle_fall (us, 0.1 %) | at most 1.0 | 0.79 | fs, 1.6 V, 85 C, high | 0.74 (ss_hot) |
| test_mode (%) | at most 15 | 0.36 | fs, 1.6 V, -40 C, low | 0.20 (ss_cold) |
| function (mV) | at most 10 | 0.16 | ff, 1.6 V, 85 C, low | 0.14 (fs_hot) |
| startup (us, worst of three events) | at most 10 | 1.30 | ff, 1.98 V, 85 C, high | 1.06 (fs_hot) |
| tpin_leak (nA) | at most 10 | 0.13 | sf, 1.98 V, 85 C, low | 0.049 (ss_hot) |
| loop_gain (dB, lowest of five levels) | at least 60 | 65.8 | fs, 1.6 V, 85 C, low | 66.4 (fs_hot) |
| tpin_screen (uA, 1.8 V, 27 C) | 50 to 200 | 84.7 to 115.3 | sf high; fs low | 85.5 to 115.0 |
| model_agreement_all (dB) | at most 6 | 4.94 | sf, 1.6 V, -40 C, high | 4.60 (ss_cold) |
| noise (nV/rtHz, stretch) | at most 40 | 86.3, missed at all 37 | fs, 1.6 V, 85 C, high | 84.6 (fs_hot) |

The swing rows set 1.6 V themselves and tpin_screen sets 1.8 V and 27 C, so at those rows the crossings
differ only in process and passives. Four rows are stated at the typical corner alone (supply_current,
function_tt, model_agreement, efficiency). `signoff sim` printed them at the crossings as well, outside
their condition, where they judge nothing: the supply current ranged from 158 to 258 uA (the highest at
fs, 1.98 V, 85 C, low) and the model's efficiency from 28.3 to 44.3 %.

The worst settling, swing to VSS and loop gain sit at fs, 1.6 V and 85 C, near the lock's fs_hot. Low
resistors and capacitors cost 4.2 to 5.7 deg of phase margin against high ones at the same process,
supply and temperature, and the margin stays at 59.7 deg or more.

## Quiescent current against supply

The output quiescent current (mc bench, input at mid-supply, nominal devices) ranged from 54.1 uA (sf,
1.6 V, -40 C, high) to 144.2 uA (fs, 1.98 V, 85 C, low), inside the 40 to 250 uA window of the mismatch
row. At each process, temperature and passive corner it rises from 1.6 V to 1.98 V, by 49 to 62 % cold
and by 34 to 39 % hot. The cause is the output devices' drain voltage, which grows with the supply while
the stack diodes' does not (`doc/failures.md`, "Stack sink in triode and the quiescent current off
centre"). No row bounds the current against supply, and the production screen is taken at the one supply
of 1.8 V.
