# Review status

Where each finding of the plan's design review (DR1 to DR10) is shown, and what the last whole
`signoff run signoff/driver.toml` on the schematic showed. The findings themselves, with the cases of the
second review, are in `design_review.rst`.

| Id | Shown by | Result in the last run |
|---|---|---|
| DR1 | swing bench, V(GP) and V(GN) printed beside low_mv and high_mv at every corner | met by a wide margin: 1.7 to 4.0 mV above VSS, 19 to 31 mV below VDD. With the input at VSS, GN rises to 0.94 to 1.12 V and GP stays at 1.15 to 1.25 V. With the input at VDD the amplifier is saturated, the whole tail current is steered to one side of the summing stage and that branch starves, so both gates fall to about 0.03 V and MN is cut off: the limited drive of the class-AB control is not what sets the high swing in this bench |
| DR2 | loop bench, crossover and margin at five input levels; thd bench | crossover 3.97 to 4.86 MHz at tt (plus or minus 10 % about the mean of the five levels), 3.68 to 5.03 MHz at ss_cold (15.5 %, just outside the plan's 15 %), 2.77 to 3.57 MHz at ss_hot (12.6 %), 5.42 to 6.77 MHz at ff_cold (11 %); the lowest is at mid-supply, and THD is met at every corner |
| DR3 | model test and model_agreement row | not run: the model is not built yet |
| DR4 | mc bench at ss_cold, offsets at 0.2 V, mid-supply and VDD - 0.2 V for each of 50 samples | 50 of 50 samples pass; offsets within 4.7 mV, Iq 53 to 78 uA, margin at least 67 deg |
| DR5 | loop and mc benches at ss_cold | no dead band: the loop is closed at every level, crossover 3.68 to 5.03 MHz |
| DR6 | step bench; tests/test_posts.py::test_step_refuses_a_clipped_output | final values within 0.2 mV of the input at every corner; the clipped case gives no figure |
| DR7 | startup bench; tests/test_posts.py | power-down release 0.35 to 0.39 us; the supply-ramp event reads 0, because the driver has settled before VDD reaches its final value |
| DR8 | loop, noise and mc benches; tests/test_operating.py, tests/test_posts.py::test_loop_refuses_a_broken_operating_point | every operating point passed its guard; the broken case gives no figure |
| DR9 | tests/test_thd_floor.py, same options as the thd bench | floor below -100 dBc on a linear network, planted 0.1 % third harmonic recovered within 0.1 dB |
| DR10 | testmode bench, V(NREP) printed at every corner | V(NREP) 0.79 to 0.99 V, replica saturated; error at most 0.3 % on nominal devices |
