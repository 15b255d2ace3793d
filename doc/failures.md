# Design failures

Each entry gives the symptom as a run showed it, its cause and the fix. Figures are from the schematic with
estimated wire loads, in `signoff sim signoff/driver.toml BENCH --corner CORNER` runs unless stated.

## Quiescent current twice its target at typical

Symptom: the first operating point at tt gave 190 uA in the output devices against a 100 uA target,
with the floating pair splitting its 17 uA as 10.5 uA (PMOS) and 6.6 uA (NMOS).

Cause: drain-induced barrier lowering at L = 0.35 um. The stack diodes sit at VDS = VGS (about 0.4 V)
while MP and MN sit at half the supply, so the output devices carry more current than the translinear
loop predicts.

Fix: every device of the class-AB loop (output fingers, floating pair, floating source, stacks) moved to
L = 0.5 um, and both stack currents were trimmed to 3.5 uA. Iq is now 114 uA at tt, 65 uA at ss_cold,
93 uA at ss_hot and 142 uA at ff_cold (testmode bench, nominal devices). The spread that remains rises
with the supply, but no run has yet separated the supply from the process corner.

## Operating-point guard refused a healthy loop

Symptom: the first loop bench refused its figure at the 0.6 V input level with I(VSSO) = 357 uA.

Cause: the guard applied the 40 to 250 uA quiescent window at every level, but away from mid-supply the
load to mid-supply takes its current through one output device.

Fix: the window applies at the mid-supply level, where I(VSSO) is the quiescent current; at the other
levels the guard checks that both output devices still conduct and that the output is within 20 mV of the
input (`measure/operating.py`).

## THD on mismatch samples (project row thd_mismatch)

Symptom, first attempt: with the first-cut input stage, 17 of 50 mismatch samples at ss_hot missed
-60 dBc, the worst at -52.5 dBc (second harmonic -54.5 dBc). A DC sweep of the worst sample showed the
offset moving from -4.3 mV to +0.06 mV across the hand-over, and the static THD computed from that sweep
(-52.6 dBc) matched the transient.

Cause: the random offset step between the NMOS and PMOS pairs (about 2.2 mV sigma from the kit's
matching figures) is traced by the signal, because in a follower the common mode is the signal. The
hand-over sat at 0.97 V at 1.6 V (0.17 V above mid-supply, hence the even harmonic) and was 0.35 V wide.

Second attempt: the hand-over reference became a resistive divider at 3/8 of VDD, the tail switch got
8 um of res_high_po as degeneration and a 160 um width, and both pairs doubled in area (NMOS 60 um2,
PMOS 168 um2). At ss_hot all 50 samples passed (worst -60.1 dBc) but 3 of 50 at ff_cold did not: the
hand-over was still narrow at -40 C.

Fix, third attempt: 13 um of degeneration spreads the hand-over to about 0.45 V, and the divider at a
third of VDD puts its centre within 50 mV of mid-supply at every corner. All 200 samples over the four
corners pass; the worst is -60.6 dBc (ff_cold). Nominal THD at ss_hot went from -65.3 to -70.6 dBc.

## Test-pin current on mismatch samples (project row test_mode_mismatch)

Symptom: with output fingers of 7.5 um by 0.5 um (3.75 um2), 1 of 50 samples at ss_cold read 16.9 %
against the 15 % limit; the signed error had a sigma of about 7 %.

Cause: the replica finger runs in weak inversion at -40 C (gm/Id near 35 /V), so its threshold mismatch
against the array maps almost fully onto the ratio.

Second attempt: fingers of 15 um (7.5 um2) gave 2 of 50 outside, worst 15.6 %, and the signed error's
sigma stayed near 7 % instead of the 5 % that the area predicts.

Fix, third attempt: fingers of 24 um (12 um2), MN now 1200 um in 50 fingers. The worst of 50 samples is
13.1 %. The larger MN puts about 5 pF of gate capacitance on GN (estimated from its gate area); the
worst phase margin is 67.0 deg (ff_cold), against 70.2 deg with the first-cut fingers.

## Summing-stage sources close to triode at ss_cold

Symptom: at ss_cold, mid-supply input, the PMOS summing sources had VSD = 0.244 V against a VDSAT of
0.201 V, a margin of 43 mV.

Cause: the standard PMOS cascode needs about 1.15 V of VSG at -40 C, so its gate line VCP sits near
0.1 V and the source is left with what remains of 1.6 V.

Fix: sources (and every device on VBP) doubled in width, VDSAT 0.148 V. At ss_cold, with the input at
0.2 V, mid-supply and 1.4 V, every summing device now has at least 84 mV of VDS above its VDSAT (the
sources at 0.2 V), and each tail at least 0.15 V wherever it carries current.

## Input noise (stretch row noise, still missed)

Symptom: 78 nV/rtHz at 10 kHz at tt, 92 nV/rtHz at ss_hot, against a stretch limit of 40.

Cause: flicker noise of the summing stage's NMOS mirror (nfet_01v8, 40 um by 2 um): 52 nV/rtHz of output
noise from each side at tt, next to 15 nV/rtHz from each PMOS source and 5 to 7 nV/rtHz from each input
device. The mirror runs in moderate inversion, so its gm is larger than the input pair's.

Not fixed yet: degeneration of the mirror costs the headroom that the ss_cold budget leaves to the
floating current source, and a longer mirror raises its VGS. The row is a stretch row and gates nothing.

## Latch-up spacing in the output NMOS array

Symptom: the first drawn aod_output passed LVS and KLayout's deck but Magic gave 25 LU.2 errors
(N-diff distance to P-tap must be < 15.0 um) along the middle of MN's 24 um fingers.

Cause: the guard ring enclosed the gate and drain tracks as well as the array, so the middle of a finger
lay about 12 um from the diffusion edge plus some 3 um of tracks from the nearest tap.

Fix: the ring hugs the diffusion (0.6 um above, 0.7 um under the gate contacts), carries met1 on its
sides alone, and the tracks run outside it; the middle of a finger is now about 12.8 um from a tap.
