# Review status

Where each finding of the plan's design review (DR1 to DR10) is shown, and what the last whole
`signoff run signoff/driver.toml` showed, on the extracted core with the other blocks as schematics. The
findings themselves, with the cases of the later reviews (S1 to S5, R1 to R7), are in `design_review.rst`.

| Id | Shown by | Result in the last run |
|---|---|---|
| DR1 | swing bench, V(GP) and V(GN) printed beside low_mv and high_mv at every corner | met by a wide margin: 3.8 to 28.6 mV above VSS, 54 to 87 mV below VDD. With the input driven to either rail the amplifier saturates and the whole tail current is steered to one side of the summing stage, so both gates move the same way (with the input at VSS, GP 1.27 to 1.47 V and GN 0.73 to 1.46 V; with it at VDD, both 7 to 14 mV) and the idle device is cut off: the limited drive of the class-AB control is not what sets the swing in this bench |
| DR2 | loop bench, crossover and margin at five input levels; thd bench | crossover 3.56 to 4.37 MHz at tt, 3.20 to 4.35 MHz at ss_cold, 2.48 to 3.26 MHz at ss_hot, 5.19 to 5.91 MHz at ff_cold, 2.82 to 3.39 MHz at fs_hot; the lowest is at mid-supply, where both pairs share the tail, and THD is met at every corner |
| DR3 | tests/test_classab.py::test_symmetric_class_b_pair_has_no_even_harmonics and the model bench (rows model_agreement, model_agreement_all) | a symmetric class-B pair gives no even harmonics; model within 0.4 dB of the transistors at tt and within 4.6 dB at every corner (ss_cold) |
| DR4 | mc bench at ss_cold, offsets at 0.2 V, mid-supply and VDD - 0.2 V for each of 50 samples | 50 of 50 samples pass; offsets within 5.1 mV, Iq 47 to 63 uA, margin at least 65.7 deg |
| DR5 | loop and mc benches at ss_cold | no dead band: the loop is closed at every level, crossover 3.20 to 4.35 MHz |
| DR6 | step bench; tests/test_posts.py::test_step_refuses_a_clipped_output | final values within 0.3 mV of the input at every corner; the clipped case gives no figure |
| DR7 | startup bench; tests/test_posts.py | power-down release 0.50 to 0.54 us; the supply-ramp event reads 0, because the driver has settled before VDD reaches its final value; IBIAS arriving last 0.33 to 1.06 us |
| DR8 | loop, noise and mc benches; tests/test_operating.py, tests/test_posts.py::test_loop_refuses_a_broken_operating_point | every operating point passed its guard, including those that ngspice reached by its transient fallback (loop at ff_cold, 4 mismatch samples); the broken case gives no figure |
| DR9 | tests/test_thd_floor.py, same options as the thd bench | floor below -100 dBc on a linear network, planted 0.1 % third harmonic recovered within 0.1 dB |
| DR10 | testmode bench, V(NREP) printed at every corner | V(NREP) 0.79 to 0.99 V, replica saturated; error at most 0.20 % on nominal devices, 13.3 % at worst over 50 samples at ss_cold |
