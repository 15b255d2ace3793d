Design review
=============

The plan was reviewed twice before and during the first circuit, by readers who had only the
specification and the plan, and the first whole circuit was reviewed once more at corners beyond
the limits file's four and with further benches (R1 to R7). Each case below held for the plan or
the circuit as written. Severity is high where a
binding row fails, medium where yield or a later step is at risk, low where only a check is weakened.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR1
     - At ss_cold the class-AB control limits the driving gate to about 1.0 V, so an output device sized
       for a full-rail drive stops 0.3 V short of the rail.
     - high
     - MP and MN sized for 0.85 mA at 150 mV at the limited drive.
     - swing bench, with V(GP) and V(GN), every corner
   * - DR2
     - Without gm control the crossover frequency halves where one pair conducts, and the tracking error
       steps with the signal.
     - high
     - Tail-current switch, so the two pairs share one tail current.
     - loop bench at five input levels; thd bench at every corner
   * - DR3
     - A model taking THD from each device's pulse gives large even harmonics that the push-pull
       difference cancels.
     - medium
     - Pulses floored at Imin, push-pull difference through the load, divided by the output devices'
       return ratio, plus the input stage's offset and tracking error against common mode.
     - tests/test_classab.py (symmetric class-B pair, textbook pulses), tests/test_model.py; model bench,
       rows model_agreement and model_agreement_all
   * - DR4
     - Input pairs of 20 um2 give 3.4 mV of offset sigma at 0.2 V and about 88 % yield.
     - high
     - PMOS pair of at least 80 um2, NMOS pair of at least 30 um2.
     - mc bench at ss_cold, offsets at three levels per sample
   * - DR5
     - Long PMOS input devices raise VSG at ss_cold and open a dead band below mid-supply.
     - high
     - Input devices in weak inversion, PMOS pair at L = 0.35 um, tails at VDSAT of 0.1 V.
     - loop and mc benches at ss_cold
   * - DR6
     - A settling time measured against a final value of the bench's choosing accepts a clipped output.
     - medium
     - Final value as the mean of the last 1 us of a 10 us hold, no figure 10 mV from the input.
     - step bench; tests/test_posts.py (clipped case)
   * - DR7
     - A start-up timed from the start of a 10 us supply ramp measures the ramp.
     - medium
     - Each event timed from its own origin, both printed.
     - startup bench; tests/test_posts.py
   * - DR8
     - A failed operating point silently becomes a transient one, and AC about a saturated point gives a
       false margin; in power-down the bias source had no DC path.
     - high
     - Series voltage injection; each linearising bench checks V(OUT) - V(INP) and the output currents
       and gives no figure when they are off; IBIAS keeps its diode in power-down.
     - loop, noise and mc benches; tests/test_operating.py and tests/test_posts.py
   * - DR9
     - Default tolerances leave an interpolation floor of about -66 dBc between the budget and the limit.
     - medium
     - Maximum step 50 ns and reltol 1e-5 in the THD bench, proven on a linear network.
     - tests/test_thd_floor.py
   * - DR10
     - The standard-threshold transmission gate is nearly off at mid-supply at ss_cold, and I(VSSO) also
       carries the replica current.
     - medium
     - Wide gate, replica kept saturated, reference current I(VSSO) - I(TPIN).
     - testmode bench with V(NREP), every corner
   * - S1
     - The random offset step between the pairs (about 2.2 mV sigma) is traced by the signal at the
       hand-over; a quarter of parts miss -60 dBc while every row passes on nominal devices.
     - high
     - Hand-over centred at mid-supply by a divider at a third of VDD and spread over about 0.45 V by a
       degenerated switch, so most of the step becomes gain error; both pairs doubled in area.
     - project row thd_mismatch, 50 samples at every corner
   * - S2
     - No configuration of kind analog judges the drawn cells, so the rows after extraction gate nothing.
     - high
     - Not built yet: the drawn core and its configuration come with the layout. Until then every row is
       the schematic's, and the gap is an open item.
     - signoff/pending (drawn_core, extracted_rows)
   * - S3
     - The summing stage has no headroom at 1.6 V, slow and cold, and the tails cannot share the sources'
       bias line.
     - high
     - One NMOS mirror of low VGS, fixed PMOS sources at VDSAT 0.15 V, the tails on a bias line of their
       own.
     - operating points at ss_cold at 0.2 V, mid-supply and 1.4 V (doc/failures.md); every row at ss_cold
   * - S4
     - The start-up row passes a driver that never starts, since the load holds the output still.
     - high
     - No start-up figure unless, after each event, the output ends within 10 mV of the input and both
       output devices conduct. The suggested 40 to 250 uA window on I(VSSO) does not apply with the
       input at 0.5 V, where the load takes 0.4 mA through MN.
     - startup bench; tests/test_posts.py (a driver that never started)
   * - S5
     - One replica finger of 0.7 um2 reads outside 15 % on more than one part in ten, and the test-mode
       row has no samples.
     - medium
     - Output fingers of 24 um by 0.5 um (12 um2 for the replica), MN of 50 such fingers; since R1, fingers
       of 12 um by 1 um, MN 600 um; since R8, MN 100 fingers of 6 um by 1 um with a two-finger replica,
       still 12 um2.
     - project row test_mode_mismatch, 50 samples at ss_cold
   * - R1
     - At fs, 1.6 V, 85 C the output PMOS's VSG is 0.22 V, the summing cascodes above GP sit in triode and
       the DC loop gain falls to 32 dB; THD is -54.2 dBc.
     - high
     - Corner fs_hot in the limits. MP at L = 1 um (VSG 0.36 V there), summing source and cascode at VDSAT
       0.11 and 0.08 V, VCP from a copy of the cascode under a fixed drop, floating PMOS devices in their own
       wells, and the NMOS mirror under the PMOS pair's drains widened.
     - project row loop_gain at every corner; thd, thd_mismatch and every other row at fs_hot; the NMOS side
       fast and hot (sf, 1.6 V, 85 C) in ``make crossed`` (doc/crossed_corners.md)
   * - R2
     - No row screens the absolute quiescent current: a class-AB loop off by three passes supply_current and
       the mismatch row's window, and test_mode checks only a ratio.
     - high
     - Project rows tpin_screen (every process corner) and tpin_screen_mismatch (50 samples at tt), both at
       1.8 V and 27 C, window 50 to 200 uA; the stacks share one current source, so a finger-count slip moves
       both loops.
     - planted faults classab_stack_one_finger and classab_stack_nine_fingers, each failing tpin_screen
   * - R3
     - With PD high the supply current is leakage-bound when hot: 2.2 uA at ff, 1.98 V, 85 C and 5.7 uA at
       fs_hot.
     - low
     - No limit in the specification. The longer output devices brought it to 0.69 uA and 1.61 uA
       (extracted core); the figure is to be stated over temperature in the datasheet.
     - idd bench (ipd_ua), at tt in the sign-off and at every corner by ``signoff sim``
   * - R4
     - With VDDO up and VDD at 0 V the output stage conducts through both devices (5.0 mA at tt).
     - medium
     - VDDO must be tied to VDD and VSSO to VSS; the pin table says so. No sequencing bench.
     - README pin table
   * - R5
     - With PD low and no IBIAS, leakage at fs_hot drives the output gates to a rail and OUT sinks 0.81 mA.
     - medium
     - IBIAS must be present whenever PD is low (pin table); the start-up bench times the bias arriving
       after the supplies as a third event.
     - startup bench (t_bias_us, counted in t_us), tests/test_posts.py
   * - R6
     - With TEST low and TPIN at VDD the transmission gate's short PMOS leaks 1.55 uA at ff, 1.98 V, 85 C.
     - medium
     - Both gate devices at L = 0.5 um: 0.10 nA at that point.
     - project row tpin_leak (pin at VSS, mid-supply and VDD) at every corner
   * - R7
     - The PMOS stack's sink leaves saturation at sf, 1.6 V, -40 C, and Iq rises by 45 % from 1.6 V to 1.8 V.
     - medium
     - The sink is three output NMOS fingers copying the NMOS stack, in weak inversion; at least 58 mV above
       VDSAT at every corner checked. Iq still rises by about 30 % from 1.6 V to 1.8 V at sf_cold, through the
       output devices' drain voltage.
     - tpin_screen at every process corner; operating points in doc/failures.md; Iq at both supplies
       at every process in ``make crossed`` (doc/crossed_corners.md)
