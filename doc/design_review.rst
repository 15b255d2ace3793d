Design review
=============

The plan was reviewed twice before and during the first circuit, by readers who had only the
specification and the plan, and the first whole circuit was reviewed once more at corners beyond
the limits file's four and with further benches (R1 to R7). The drawn core was reviewed a third time,
with runs beyond the specification (R8 to R14), and the plan of the next phase once (P1 to P4; P1 and
P2 concern the second load range, LP high, and are covered by its rows). The signed-off product was
reviewed a fourth time, with its views used as a chip's flow uses them (R15 to R24), and the plan of
the product phase once (P5 to P9). Each case below held for the plan or the circuit as written. R17,
R19, R23 and P8 stay open for the datasheet's next change. Severity is high where
a binding row fails, medium where yield or a later step is at risk, low where only a check is weakened.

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
       (extracted core); since R10 a project row bounds it at every corner.
     - project row pd_current (idd bench) at every corner; the datasheet gives it over the corners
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
     - The sink is output NMOS fingers copying the NMOS stack (three of 12 um then, six of 6 um since R8), in
       weak inversion; at least 58 mV above
       VDSAT at every corner checked. Iq still rises by about 30 % from 1.6 V to 1.8 V at sf_cold, through the
       output devices' drain voltage.
     - tpin_screen at every process corner; operating points in doc/failures.md; Iq at both supplies
       at every process in ``make crossed`` (doc/crossed_corners.md)
   * - R8
     - The drawn replica finger ended its diffusion (sb 0.45 um) inside an array of about 38 um, and the
       stack fingers sat on diffusions of their own; with the drawn extents test_mode read 15.6 % at tt
       and 18.7 % at ss_cold. Magic's extraction writes no sa or sb, so no extracted run could see it.
     - high
     - MN as 100 fingers of 6 um with the replica pair (VSSO-NREP-VSSO) in the middle of the same
       diffusion; stack rows common-centroid in pairs (A B B A A B) with dummies enough for the arrays'
       mean stress; the stack's source msc with the surroundings of the bias diode it copies, drawn alike
       in aod_bias. Once the other blocks were drawn, the input pairs cross-coupled over two rows, the
       summing mirror, sources and cascodes and the bias mirror common-centroid, each copy with the mean
       stress of what it copies. The schematics of all six cells carry every finger's drawn sa, sb and sd.
     - tests/test_stress.py (schematic against drawing, matched fingers' mean stress, six cells);
       signoff/stress.toml, rows test_mode_stress, tpin_screen_stress, core_iq_stress, their LP copies
       and offset_low_stress, offset_mid_stress and offset_high_stress at every corner; planted fault
       replica_own_diffusion, caught by test_mode_stress
   * - R9
     - Nothing limited the sink current: with the input at VSS and OUT through 1 Ohm to VDD, 158 mA flowed
       at ff_cold (103 mA at tt).
     - high
     - A 0.42 um copy of an MN finger in aod_bias senses GN against a fixed 5 uA; only the excess,
       mirrored by 20, drives an NMOS clamp from GN to VSSO in aod_output, whose VGS is 0 in normal use.
       OUT, VSSO and VDDO tracks of 7.5 um met2 and spines of 3.5 um met3 carry 20 mA within the kit's DC
       current density.
     - project row short_circuit (bench/short.sp), every corner; tests/test_short.py
   * - R10
     - With PD high, 1.61 uA flowed at fs_hot: the floating PMOS fingers conducted at VSG = 0 between the
       clamped gates, and MP leaked into the load.
     - medium
     - A transmission gate in the floating PMOS fingers' drains, open in power-down; IBIAS's own current
       stated apart.
     - project row pd_current (idd bench), every corner; tests/test_idd_deck.py
   * - R11
     - Input noise was 65.4 nV/rtHz at tt and 84.6 at fs_hot, 85 % flicker of the summing stage's NMOS
       mirror.
     - medium
     - The summing mirror as nfet_01v8_lvt (about a third of the standard device's flicker noise in the kit)
       at the same 80 um by 2 um, with 0.7 kOhm of res_high_po under each device.
     - project row noise_all (at most 40 nV/rtHz at every corner, binding); the noise bench prints the loop
       gain and the mirror's VDS - VDSAT at 0.3 V input
   * - R12
     - The tester screen on mismatch ran at the typical process alone, with the reason that the tester
       screens parts of the typical process.
     - low
     - tpin_screen_mismatch at tt, ss, ff and fs at the tester's condition (ss_hot is the same part there
       as ss_cold), with that reason.
     - project row tpin_screen_mismatch, 50 samples at tt, ss_cold, ff_cold and fs_hot
   * - R13
     - The model drops the loop levels within 0.2 V of mid-supply and so does not see the input pairs'
       hand-over, whose centre lies within 0.13 V of mid-supply.
     - low
     - Open: left for the model's next change (a loop level at the hand-over's centre, or the reason
       written where the sweeps are reported).
     - not yet shown
   * - R14
     - doc/failures.md and S5 still described output fingers of 24 um by 0.5 um and MN of 1200 um.
     - low
     - Text corrected: each entry gives the sizes of its time and the later changes.
     - reading of doc/failures.md and S5 above
   * - R15
     - In LP the loop's gain margin was 4.1 to 5.6 dB at the 0.3 V level (ss_cold with 2 pF worst) and the
       follower's closed-loop response peaked by up to 6.3 dB at 26.6 MHz, which no row read. The single
       voltage injection read the phase margin 8 deg high where the input pairs' capacitance loads OUT.
     - high
     - The loop and mismatch benches take the return ratio by double injection at one break
       (bench/breakpoint.inc, measure/loop.py return_ratio), and the loop bench runs the follower itself for
       its peaking. In LP the gn side keeps three Miller units behind 3.4 kOhm and the gp side two behind
       12.9 kOhm: MN's active gate behind the old 12.9 kOhm made the output inductive, ringing with the
       load where the phase reached -180 deg (doc/failures.md gives the attempts).
     - rows gain_margin, lp_gain_margin, peaking, lp_peaking, phase_margin, lp_phase_margin, mismatch_yield
       and lp_mismatch_yield at every level; tests/test_loop.py, tests/test_loop_deck.py (a linear loop of
       known return ratio through the benches' own decks), tests/test_posts.py; planted fault
       lp_zero_resistor_long
   * - R16
     - Leaving LP kicked the output by +168 to +276 mV under a 10 kHz sine (+105 to +236 mV in the
       lp_switch bench with the input at 0.5 V): the off segments' gates, parked at their rails, and the
       switched Miller units, tied to their gate lines, shared their charge with GP and GN when their
       switches closed at once.
     - high
     - A sequence in aod_output, on VDDO from LP alone, drives the segments' switches and the switched
       Miller units in two phases that cannot overlap. Leaving LP, park falls at once and opens the rail
       switches and the units' ties; pass then ramps over about 2 us, so the segments' gates and the units
       follow GN, GP and OUT at about a microamp. Entering LP, pass falls at once and park rises only once
       passb is high again. lp_switch's settling grew from 0.3 to at most 4.2 us (limit 10).
     - row lp_switch_glitch (every copy of the lp_switch bench, both edges, every corner); tests/test_lp_switch.py;
       planted fault lp_phase_order
   * - R17
     - Phase margin beyond the rows' load capacitance is not stated (38.4 deg with 100 pF at ff_cold in the
       1 kOhm range).
     - low
     - Open: the datasheet's curve of phase margin against load capacitance, from the double-injection
       loop bench, comes with the datasheet for both ranges.
     - not yet shown
   * - R18
     - Output Iq rose with the supply: 75.9, 91.5 and 106.7 uA at 1.6, 1.8 and 1.98 V at tt, a span of
       34 % of Iq at 1.8 V (43 % at ss_cold, 38 and 48 % in LP), and the supply current by 19 to 22 %.
     - medium
     - A scratch deck held one device's VDS at its 1.8 V value with a bench source and copied its current
       back (tt, schematic). Of the 34 points, 13 come from the floating pair, whose VDS (GP - GN, 0.58 to
       0.93 V) follows the supply while the stacks' copies sit at VDS = VGS; 9 from the PMOS stack's sink,
       whose drain is VABP (0.59 to 0.95 V) and whose current rose 14 %; 4 from MN's and MP's own drain;
       about 1 from the stacks' source msc and 2 from the VBP line's sink in aod_bias. The sink now
       sits under a cascode (40 um of LVT, its gate on a diode of its own at about 45 times its density),
       which holds the sink's drain at 0.18 V at tt and 0.15 V at ss_cold (schematic); msc's fingers went
       to 15 um for the current the sink gives up there. Extracted, the span is 24.5 % at tt and 31.7 % at
       ss_cold (28.8 and 36.6 % in LP), and the supply current rises 14 to 17 %. Open: the 20 % aim. The
       floating pair at 1 um reached 18.9 % at tt but cost the LP phase margin (doc/failures.md), and the
       output devices' share needs longer MN and MP in aod_output.
     - idd bench at 1.6, 1.8 and 1.98 V (iq_ua, idd_ua) at tt and ss_cold in both ranges; tpin_screen
       83.3 to 101.2 uA over the processes at 1.8 V, 27 C
   * - R19
     - Distortion rises fast above 10 kHz (-53.2 dBc at 100 kHz at tt).
     - low
     - Open: the datasheet's THD against frequency, from transistor runs, comes with the datasheet for both
       ranges.
     - not yet shown
   * - R20
     - A chip's power grid cannot reach the supplies: they are met3 stubs under the met4 obstruction.
     - high
     - The supplies are vertical met4 stripes over the whole cell (VDD and VSS two each, 3 um, joined to
       the channel's VDD and VSS tracks; VDDO and VSSO one each, 8 um, joined to aod_output's 7.5 um met2
       tracks through via stacks), POWER and GROUND pins in the LEF. The LEF obstructs met4 over the
       outline less the stripes and 0.4 um about them, so a grid's met5 reaches every stripe and no chip
       strap runs beside one.
     - make place: OpenROAD with the kit's OpenLane straps connects all four supplies (4 vias on VDD's and on
       VSS's stripes, 2 on VDDO's and on VSSO's), routes the eight signal pins with no violation; planted fault
       vddo_stripe_short (VDDO's stripe stops 100 um up) fails it with VDDO open
   * - R21
     - Magic's antenna check finds LPB's met3 wire into aod_classab at 479 against 400 and PD's met4 track at
       462, and nothing checks antennas.
     - high
     - The channel between the leaves is met2 under met3 stubs, so each shared net meets its driver's
       diffusion before its met3 is etched. In the leaves, met2 tracks end past their last tap (PARKB in
       aod_output read 572.6 on metal2, PD 443.9), and the gates of xcln, xclp and xlpsc are wide enough
       for the spines of PD, PDB and LPB, which have no driver in their leaf (514.6, 486.9 and 557.8
       before). A met4 jumper over a gap in the spine did not help: Magic weighs metal3 with what it
       reaches through met4 (doc/failures.md). Magic weighs a net once, from the first gate it meets, so
       the check also weighs every piece on its own in KLayout; that found PARK's met2 track under
       xpassu2 at 699.7, which Magic had passed, and xpassu2 is now 1 um wide (293.9).
     - make antenna in CI, Magic's check and the piece by piece check on the six leaves and the top
       cell: no violation; planted fault lpsc_narrow_gate (xlpsc back to 2 um) fails it at 557.8 on LPB
   * - R22
     - The views trip a chip flow: supply ports not under USE_POWER_PINS, an xschem symbol without its
       netlist, no integration note.
     - medium
     - The stub's supplies under USE_POWER_PINS, as the kit's SRAM macros write them; the symbol's
       spice_sym_def includes views/ale_output_driver.spice, the top netlist with its six leaves; the
       README's integration note gives the halo, the layers free over the cell, the analog pins that a
       flow must not buffer and the supply tie; the pins lie on the met3 routing grid.
     - tests/test_views.py (the stub read with and without USE_POWER_PINS, the symbol netlisted and
       simulated as a follower, 0.03 mV from INP); make place (MPL-0002 on any pin off the grid)
   * - R23
     - The documents disagree with each other and with the runs.
     - medium
     - Open: every figure once, in tables generated from a named run, comes with the datasheet for both
       ranges.
     - not yet shown
   * - R24
     - The posts were weaker than the measurements under them: the loop post's worst picks, a doubled
       margin, the crossover in kHz, the step post's slew and a run cut short, the start-up post's ramp
       event at the record's end all passed the tests.
     - medium
     - Every figure the loop, mismatch, step and start-up posts print has a known answer in the tests, every
       worst they pick is tested with the odd value first and last, and a record shorter than the deck's
       holds or missing a run or a wave is refused. The model's efficiency stays open for the model's next
       change.
     - tests/test_posts.py, tests/test_loop.py, tests/test_loop_deck.py, tests/test_lp_switch.py
   * - R25
     - The mode-change claim holds with 10 pF only, and the datasheet's start-up time was an older commit's.
     - low
     - Claim limited to 10 pF, 2 pF stated as failing, datasheet regenerated from the sign-off run.
     - rows lp_switch_glitch (10 pF) and startup
   * - R26
     - The datasheet's LP sentence gave an older design's supply current, phase margin and settling time,
       the last shorter than the sign-off run's.
     - medium
     - The sentence gives the sign-off run's figures and the settling rows' load.
     - rows lp_supply_current, lp_phase_margin, lp_settle_rise and lp_settle_fall
   * - P1
     - In LP, scaling the bias alone leaves no Miller capacitance that meets both phase margin and
       settling at 10 pF: a third of the bias with the whole output stage gave 39.4 deg at tt with a third
       of the Miller capacitance, 45.6 deg at ff_cold with half of it, and 1.14 / 1.17 us at ss_hot with
       0.65 of it, since the output devices' gate capacitance does not scale with their current.
     - high
     - In LP 66 of MN's 100 and 20 of MP's 32 fingers have their gates at their own rails (the active
       segments common-centroid about the replica, ratio 2 of 34, 1:17); two of the four Miller units a
       side are tied to their gate line, the other two take 12.9 kOhm in series (the zero gives back the
       phase that the summing stage's poles at half current take); the input tail and the summing sources
       run at half their current, the other bias lines at a third (doc/failures.md gives the attempts).
     - rows lp_phase_margin (worst 59.1 deg, ff_cold, 10 pF), lp_settle_rise and lp_settle_fall (worst
       0.74 us, ss_hot), lp_test_mode and lp_test_mode_stress; extracted core
   * - P2
     - A uniform third does not give the LP Iq or supply budget: the bias lines scale, but Iq goes from 99 to
       53 uA only and the supply to 94.6 uA, with 7 uA of hand-over divider that does not scale.
     - medium
     - The class-AB stacks get their own LP source (msc2, one 8 um finger switched in beside msc), which
       with the segmented output sets Iq at 33 uA at tt (18 to 42 uA over the corners, window 10 to
       80 uA). The supply is 91.1 uA at tt: inside the row's 100 uA, over the plan's 80 uA, because the tail
       and the summing sources stay at half for P1 and the divider's 6.1 uA does not scale (open in the
       README).
     - rows lp_supply_current, lp_core_iq_stress, lp_tpin_screen (the loop faults' LP entries fail it),
       lp_mismatch_yield (50 of 50 at ss_cold)
   * - P3
     - Degenerating the summing mirror enough for 40 nV/rtHz at fs_hot alone (3.55 kOhm) puts the mirror in
       triode at 0.3 V input and leaves a0 at 62.1 dB, because the fold node cannot rise there.
     - medium
     - At most 0.7 kOhm of degeneration, the rest from the LVT mirror's lower flicker noise; more area cost
       phase margin at the BL pole, more degeneration headroom and THD on mismatch.
     - noise bench at every corner: mirror 52 to 56 mV above VDSAT at 0.3 V input, loop gain there at least
       66.4 dB (fs_hot)
   * - P4
     - A current-limit reference inside aod_output would land in I(VSSO), the test mode's reference
       current, and add a 7 to 13 % error at ss_cold.
     - medium
     - The limit's copy and its 5 uA in aod_bias on VSS; only the clamp in aod_output, at VGS = 0 in normal
       use.
     - test_mode and test_mode_mismatch (ss_cold, fs_hot) with the clamp in place
   * - P5
     - Parking the off segments' gates near their off level would leave the 66 parked MN fingers carrying
       21 to 30 % of the active current, which the replica does not see.
     - high
     - The segments stay at their rails in steady LP and in power-down; only the ramp of the leave sequence
       moves them.
     - rows lp_test_mode, lp_pd_current, lp_supply_current and pd_current with the sequence in
   * - P6
     - One slow edge on LP and LPB together holds GN at VSSO while both a segment's rail switch and its pass
       gate conduct.
     - high
     - Two phases, each waiting on the other (park is a nand of LP and passb, pass a nor of LP and park); a
       trial with one slow edge kicked the output by +1273 mV on entering LP (doc/failures.md).
     - planted fault lp_phase_order, the phases swapped at the switches: lp_switch_glitch 1092 to 1475 mV
   * - P7
     - Met4 supply stripes over the cell's height would short the met4 straps and the MIM wiring.
     - medium
     - The channel's tracks are met2 with met3 stubs, so no met4 is left at the top level; the stripes
       run over the core leaves and over aod_output's rows, clear of its MIM units and their met4
       straps, and draw_top.py stops on a stack that would meet other met3.
     - signoff run signoff/top.toml, DRC and LVS of the top cell; make antenna after the layer change
   * - P8
     - THD curves from the model would carry its errors unchecked.
     - medium
     - Open: agreement rows and transistor curves come with the datasheet for both ranges.
     - not yet shown
   * - P9
     - Double injection in the loop bench alone would leave the mismatch margins on the old method.
     - medium
     - The mismatch bench includes the same break (bench/breakpoint.inc) and its post the same function
       (measure/loop.py break_response) as the loop bench.
     - rows mismatch_yield and lp_mismatch_yield; tests/test_loop_deck.py runs both decks on one linear loop
