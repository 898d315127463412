.. ==============================================================================
.. design_review.rst        review findings and the tests that cover them
.. ==============================================================================

=============
Design review
=============

1. Findings
===========

The plan was reviewed before design work by reading and hand calculation.
A second round (R13 to R20) simulated the built schematic and read the layout
plan. Revision A, the gate boost on G with its loop reading, was reviewed by a
fresh reviewer with the specification and the revised plan only, after its
first simulations and before its layout was joined (R21 to R26). Revision B,
the op-amp's output referenced to VDD, was reviewed with its plan (R27 and
R28), then by a fresh reviewer with the specification and the revision only,
before it was simulated (R31 to R34), and again after it was amended (R35
to R37). The landing of revision B was then read on the extracted core (R38 to
R41): the whole loop at one break, the load capacitance, the quiescent margin
and the model's fast loop. R30 concerns the 30 mA variant apareg30, whose
plan with its new pull-up was reviewed by a fresh reviewer with the
specification and that plan only, after its first sizing on the schematic core
(R42 to R49). R29 belongs to the drawn macro, which is not built yet. The table
below keeps one line for each finding: the failing case, its severity, the
fix, and the test or run that covers it. Figures quoted as met come from the
schematic runs named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - pm_fast at 0 mA, tt and ff_hot: Cgs of MP couples G and VOUT, so the
       output pole sits near 8 MHz against a 15 MHz crossover
     - high
     - Resistive bleed of 150 uA, 0.7 pF of MIM on G, two-node pole formula,
       slow loop under 0.8 MHz
     - loops (pm_fast at 0, 0.1, 1, 10 mA), pm_codes_0 and pm_codes_15
   * - R2
     - wakeup_time at ss_cold: soft-start, OG dead travel and bias start add to
       5.4 us
     - high
     - Floor on OG hands the ramp to the fast loop, 300 kOhm soft-start
     - wakeup at every corner (3.6 us at ss_cold)
   * - R3
     - VDD ramp with EN high: only the op-amp limits MCUR, VOUT tracks
       VDD - Vgs(MP) to 2.55 V
     - high
     - Floor on MCUR's current from a replica of MCS at VREF_SS, acting on OG
       directly as well as on the op-amp's first stage
     - powerup (peak_powerup), bias_start prints the output peak
   * - R4
     - Wake-up overshoot near 2.0 V at ss_cold, and no soft start after a short
       EN-low pulse
     - high
     - The floor, and a switch directly across C_ss
     - peak_wakeup, wakeup_modes_time and wakeup_modes_peak
   * - R5
     - Trim switches in the upper leg turn off at ss_cold or load the tap
     - medium
     - Segments at the grounded end, switch Vgs above 2.5 V, 1/R code table
     - trim at every corner with 20 samples, pm_codes_0 and pm_codes_15
   * - R6
     - A model with one gate capacitance misses the undershoot by 65 %
     - medium
     - Two-node model with C_G0 and Cgs as separate parameters
     - model_agreement (model bench: 3.2 % at tt, 4.4 % and 3.7 % at
       ss_cold and ff_hot, extracted core)
   * - R7
     - Headroom margin of 15 to 45 mV at ss_cold with the planned widths
     - medium
     - MP sized from the ss_cold tables; 1.3 mm leaves 126 mV
     - headroom
   * - R8
     - FB on the inverting input latches the slow loop at a rail
     - high
     - FB on the non-inverting input
     - function_tt; loops fails when a return ratio's low-frequency phase lies
       outside the window of negative feedback; tests of the margin code with
       a swapped sign
   * - R9
     - A split current source loses its copy ratio at the knee
     - medium
     - One MCUR on OG; the floor acts only as a limit
     - function and trim at every corner; function prints the clamp node
   * - R10
     - The headroom bench measured a device by name, which extraction renames
     - medium
     - Vdsat of a lone kit device at the voltages of nets G and OG
     - headroom
   * - R11
     - pm_fast misread at the first (rising) crossing of the CS_IN break
     - high
     - Margin read at the last falling crossing, both crossings printed, a
       fast crossing under three times the slow one fails
     - loops; tests of the margin code on a return ratio with two crossings
   * - R12
     - An ideal sink held through power-down drags VOUT below VSS
     - medium
     - Resistive 1 mA load through power-down and wake-up
     - function, wakeup, powerup (bench notes)
   * - S1
     - The code direction and the production table were never tested: swapped
       bits or a reversed direction pass every row
     - high
     - A higher code raises VOUT (a set bit shorts its segment). The trim bench
       uses the production procedure: one reading at code 8, then the
       designed table
     - trim; trim_range rows trim_codes_rising, trim_table, trim_vref_low and
       trim_vref_high (VREF 5 % low and high)
   * - S2
     - The op-amp winds up while the floor holds OG, so wake-up overruns 5 us
     - high
     - The floor clamp sinks current from the op-amp's first-stage output, so
       C_c stops charging while the floor holds
     - wakeup at ss_cold (3.6 us at 1 mA)
   * - S3
     - No floor ratio both regulates at 10 mA, ss_cold, and keeps the output
       under 1.98 V, because the copy of MCUR sits at another Vsd
     - high
     - The copy is cascoded from a divider tap (0.74 VOUT), so its drain sits
       just under G; ratio k = 1.25
     - function at every corner (clamp node printed), peak_wakeup,
       peak_powerup
   * - S4
     - The crossings omit fast transistors with high resistors, the worst case
       for light-load stability
     - medium
     - Crossing ff, 85 C, 3.45 V with high passives added to make crossings
       (the kit's corners tie resistors and capacitors together)
     - make crossings, loops at 0 mA (schematic; the extracted core is pending)
   * - R13
     - pm_fast read at the CS_IN break with the slow loop closed: that ratio
       has right-half-plane poles and reads about 7 deg high
     - high
     - Loops read in turn: gate boost with the fast and slow loops opened for
       AC, pm_fast with the slow loop open, pm_slow with both closed; fast
       low-frequency window at 0 deg
     - loops (pm_fast, pm_slow, pm_boost, pm_codes_0, pm_codes_15); tests of
       the reading on a known margin, a right-half-plane pole and a fast
       ratio read with the slow loop closed
   * - R14
     - Release peak 1.971 V at ff_hot and 1.98006 V at a crossing leave no
       room for extraction (1.98875 V at ss, 85 C, 3.15 V once that crossing
       was added)
     - high
     - Gate boost on G (revision A): 1.956 V at the worst crossing and
       1.940 V at ff_hot on the extracted core
     - load_step at every corner on the extracted core, make crossings
   * - R15
     - A model with two end values of MP and a flat feedback cannot reach
       20 %
     - high
     - Tables of Id, Vgs and gate capacitance against current, and beta(s)
       with the divider, C_ff and the capacitance on FB
     - model_agreement (model bench, as R6)
   * - R16
     - The load path's resistance is invisible to a capacitance-only
       extraction
     - medium
     - The divider senses VOUT at the pin on its own metal4 wire, the bleed
       has another; the layout script prints the drop (1.50 mV at 10 mA)
     - make layout printout; README section 5
   * - R17
     - The p-well junction counted twice once the core is extracted
     - medium
     - Stand-in cut to 200 fF: 349 fF from the pw2dn card at 1.5 V, less the
       149 fF that Magic extracts as p-well over DNW
     - spice/apareg.spice note; wiring figures of make wiring
   * - R18
     - The floor's own loop was never probed
     - high
     - floor_loop bench at a clamped operating point; the probe at OG breaks
       both floor paths (OG_PUSH); MYD raised to five units after the first
       reading gave -10 deg
     - floor_loop (pm_floor, 56.7 deg at the worst crossing, extracted)
   * - R19
     - The headroom bench's lone device was not MCUR's geometry
     - low
     - One unit of MCUR (24.3/2 um, nf = 1) at the bias of G and OG
     - headroom
   * - R20
     - The pw2dn failure note named the wrong cause
     - low
     - Note and pending reason say what was seen
     - doc/failures.rst section 1, signoff/pending
   * - R21
     - Revision A: below the boost's diode corners (about 5 MHz) the mirrors
       act as about 4 pF from VOUT to G, which could pull the fast crossover
       down towards the slow one
     - medium
     - Checked by simulation rather than fixed: the fast loop crosses 0 dB at
       13 to 28 MHz and the slow loop at 0.34 to 0.56 MHz at every corner and
       load; the loops bench fails when the fast crossover is under three
       times the slow one
     - loops at every corner and load (all three margins, extracted)
   * - R22
     - Revision A: the planted bleed slip no longer fails a row, because the
       boost lifts pm_fast (estimated 68 deg with half the bleed)
     - medium
     - Confirmed with the model: half the bleed leaves the model's pm_fast at
       78.2 deg and the transistor undershoot at 168.5 mV (tt), and even no
       bleed leaves 64.5 deg, so no bleed slip can fail model_pm. The planted
       slip draws the bleed in 0.35 um poly (a quarter of its current), which
       the model's undershoot (221 mV) and the transistors' (209 mV at tt)
       both fail
     - bleed_slip (model_undershoot) and bleed_slip_transistors (undershoot)
   * - R23
     - Revision A: the model has no gate boost
     - medium
     - BN and BP go into the model as nodes with their diodes, capacitors,
       mirrors and exponential law
     - model bench (BN and BP nodes in the nodal matrix, C_BN and C_BP from
       the core's VOUT_AC drive, diode and mirror tables); model_agreement,
       model_pm, model_pm_error
   * - R24
     - Revision A: a margin read at the last falling crossing passes a ratio
       that falls at -190 deg, rises at -170 deg and falls again at -100 deg
     - low
     - Phase followed continuously; margin is the least distance from 180 deg
       at any crossing; a phase at 180 deg above 0 dB, or more than one pair
       of crossings, fails
     - tests of benches/loopgain.py (three crossings, phase past 180 deg)
   * - R25
     - Revision A: on power-down the falling output couples BP down, and the
       boost's pull-up could push G against MPD while MCUR is off
     - low
     - Checked by simulation, no change: G stays under 23 mV after EN falls
       at 1 mA at ff_hot and ss_cold
     - wakeup (power-down at 22 us), schematic run read once
   * - R26
     - Revision A: the layout budget does not name BN, BP and VOUT_AC, and G
       to VOUT_AC coupling falls outside the 50 fF limit
     - low
     - make wiring counts VOUT_AC with VOUT; BN and BP carry 37.5 and 28.0 fF
       in the rows part's extraction, 8 fF of it beyond their own capacitors
     - make wiring; pending (wiring_budget)

   * - R27
     - Revision B: the boost's pull-up MUP couples VDD into G above its
       diode's corner, as MCUR did through OG
     - medium
     - Found larger than planned (R31): 10 uA/V at 1 MHz with C_BP of
       0.39 pF. C_BP cut to 0.2 pF, which halves it; removing MUP was tried
       and not kept (193 mV undershoot at ss, 85 C, 3.15 V). The psrr bench
       prints MCUR's and MUP's AC drain current per volt of VDD at 1 and
       10 MHz
     - psrr (mcur and mup figures) at every corner and load; pending
       psrr_worst
   * - R28
     - Revision B in the transconductor form: the floor's sink would turn
       MCUR up, and the transconductor's current has no limit
     - high
     - The output-stage form was chosen, which keeps both of the floor's
       signs; LIM and OUT are held at VDD in power-down
     - powerup and wakeup at every corner; wakeup_rails (the first-stage
       output started at VSS and at VDD); powerdown at ff_hot; floor_loop,
       whose margin reading fails on a wrong DC sign
   * - R31
     - Revision B first cut: VOUT/VDD -14 dB at 1 MHz and -6 to -8 dB worst
       to 10 MHz at every corner and load (limits -26 and -15 dB). OG missed
       VDD by -26 dB at 1 MHz; MUP and the ripple on VBN each carried a large
       share; doubling the second stage gained only 1 dB
     - high
     - Pair undegenerated so the slow loop crosses at 1.8 to 2.5 MHz, second
       stage 6 uA with its load on VREF_SS, C_BP 0.2 pF, Rz and Cc swept
       (doc/failures.rst, sections 15 to 17). psrr_1meg -27.3 dB at worst;
       psrr_worst stays unmet (section 19)
     - psrr at every corner and load; the miller_to_vss fault
   * - R32
     - The plan's 1 MHz budget had no margin, and its ideal-OG probe was not a
       floor: with OG held on VDD and the slow loop open the core gives
       -20 dB at 1 MHz and -12.5 dB at 10 MHz
     - medium
     - Budgets taken from runs of the whole regulator with the slow loop
       closed; the core's own floor (-15.7 dB at 10 MHz without MUP) is why
       psrr_worst is pending
     - psrr; doc/failures.rst, section 19
   * - R33
     - Revision B first cut: on a wake-up the output rose ahead of the
       soft-start (1.32 V 250 ns after EN) and then fell back, because the
       VBN-biased load pulled OG down before the first stage and the floor's
       sink on the fold node could act
     - medium
     - The floor's sink is on the first-stage output LIM again, and the
       second stage's load is biased from VREF_SS, so it ramps with the
       soft-start; wake-up peaks are at the final level (1.800 V)
     - wakeup and wakeup_rails at every corner, wakeup_mismatch
   * - R34
     - The plan claimed the input range still reached 0 V; the fold nodes
       at about 1.2 V take the pair out of saturation for low inputs
     - low
     - Text corrected: the floor, not the op-amp, holds the output early in a
       wake-up
     - wakeup, powerup

   * - R35
     - Amended revision B: a VDD ramp of 1 to 3 us with EN high at ss, -40 C,
       3.45 V peaks at 1.998 V, and 2.03 to 2.11 V with low passives, because
       the second stage's load on VREF_SS stays off and the op-amp then slews
       OG past the floor
     - high
     - Two load units on VBN (section 20 of doc/failures.rst); second stage
       8 uA, Rz 34 kOhm, C_BP 0.13 pF. The same runs peak at 1.799 V
     - powerup (now with 1 us ramps) at every corner; make crossings
       (ss_cold_lowrc wake-up and powerup)
   * - R36
     - Amended revision B: psrr_1meg estimated near -24.4 dB at the crossing
       ss, 85 C, 3.15 V, high passives, which the sign-off corners do not hold
     - medium
     - Measured instead: make crossings runs psrr at all seven crossings on the
       extracted core (section 4 of the README gives the worst)
     - make crossings (psrr at every crossing and load)
   * - R37
     - psrr_worst was called out of reach without the three recorded attempts
     - low
     - The attempts and the core's own floor are recorded (doc/failures.rst,
       section 19); the row stays pending with its best figure
     - psrr; signoff/pending

   * - R38
     - No row read the whole loop: pm_fast is read with the slow loop open and
       pm_slow with the fast loop closed. Read at the divider tap with both
       broken, the loop crosses once near 10 to 13 MHz with 86 to 114 deg,
       but its phase falls to about -150 deg near 0.4 MHz where the slow path
       hands over to the fast one, and the output impedance has a phase above
       90 deg (a negative real part) from below 10 kHz to about 4 MHz at
       every load
     - medium
     - The loops bench reads the whole loop too: the op-amp's input has its
       own pin AMP_IN on apareg_open, which the bench puts on CS_IN, so the
       CS_IN probe with both openings shorted breaks both loops. pm_loop is a
       row (at least 50 deg); pm_loop_mid, the least of 180 deg plus the
       phase wherever the gain is above 1, is reported (28 to 84 deg). The
       mid-band dip is left as it is: it lies at 0.35 to 0.6 MHz where the gain is
       30 to 36 dB, so only a gain drop of that size would bring the crossing
       there. The output impedance curve is in the datasheet
     - loops (pm_loop, pm_loop_codes at 0, 0.1, 1 and 10 mA, codes 0, 8 and
       15; pm_loop_mid and pm_loop_mid_codes reported); zout at tt
       (datasheet)
   * - R39
     - The load capacitance was held at exactly 10 pF. With more on VOUT the
       output pole gm(MP)/C_L falls inside the whole loop's crossover at
       light load: at worst (ff_hot, no load, code 0) the loop keeps 52 deg
       with 30 pF, 15 deg with 100 pF, and no margin from 200 pF on
     - high
     - The range was found by the whole loop swept from 10 pF to 1 nF at 0
       and 0.1 mA, codes 0, 8 and 15, three corners (make cload), and is
       stated in the datasheet: 35 pF at every code and light load at the
       three corners (40 pF at code 8), 25 pF over the crossings of the
       ranges, which the operating conditions give. What limits it:
       at no load MP carries only the bleed and the divider, so gm(MP) is
       about 2.7 mS at tt and the output pole reaches the 10 to 13 MHz
       crossover near 35 pF. Widening it needs more gm(MP) at light load
       (quiescent current) or a lower crossover (a slower load step), and
       belongs to the next revision
     - pm_loop_cmax and pm_loop_cmax_codes at 35 pF, 0 and 0.1 mA, every corner;
       make cload (tools/cload_range.py); loops at the crossings with 20 to
       35 pF (the miss at 35 pF is pending)
   * - R40
     - Quiescent current had 0.5 % of margin: 228.9 uA at tt against 230 uA,
       two thirds of it bleed
     - medium
     - The bias at 2 uA a branch, MCS and its replica in units of 2.1 um
       instead of 2.25 um and the bleed at 13.0 kOhm: 216.0 uA at tt. The
       bleed gives only 5.5 uA (4 %) of it, because it sets gm(MP) at no load
       and so the load-capacitance range; each option was run against pm_fast, the whole
       loop at 30 and 40 pF, the undershoot and psrr_worst (doc/failures.rst,
       section 24). The range at the corners stays 35 pF (40 pF at code 8)
     - quiescent_margin (at most 218 uA at tt); quiescent; pm_loop_cmax;
       peak_restart_mismatch (the bias start-up's restart under mismatch)
   * - R41
     - The model's fast-loop margin read 6 to 15 deg above the transistors',
       and the datasheet compared it at no load with the transistors' least
       over four loads
     - medium
     - Traced to a stale lone copy of C_BP (0.40 pF measured against 0.13 pF
       drawn), CS_IN's capacitance read where G swings 23 times CS_IN, and
       BN and BP folded into G's row. The model bench now drives BN and BP
       and takes C_BN and C_BP from the core itself, and runs the loops deck
       at no load and code 8 in its own run for the comparison: 0.01 deg at
       tt, 0.73 deg at ss_cold and 0.57 deg at ff_hot (doc/failures.rst, section 23)
     - model_pm_error (at most 5 deg at tt); model bench at three corners
       (datasheet, section 8)
   * - R30
     - apareg30 has no current to speed its fast loop: MCS's gm/ID is fixed
       near 4.6 by its 1.2 V gate, and the scaled core undershot 304 to
       345 mV and drew 251 uA
     - high
     - The quiescent budget written line by line, and a pull-up referenced to
       VOUT and VSS added as the extra drive: MNU senses VOUT against a
       filtered copy of its own bias and a PMOS mirror whose diode follows VDD
       puts eight times its current into G. More MCS current, a lower bleed and
       a larger VDD-referenced boost pull-up were run first and are recorded
       (doc/failures.rst, sections 27 to 29)
     - apareg30: quiescent and quiescent_margin at tt, undershoot at three
       corners, loops at 0 to 30 mA, wakeup at ss_cold over ten samples;
       the ss, 85 C, 3.15 V crossing by make crossings (its miss is pending)
   * - R42
     - apareg30's undershoot at the ss, 85 C, 3.15 V crossing exceeds 200 mV
       (223 mV in the plan) and ff_hot keeps 2 mV: MP's Vgs step from 85 uA
       to 30 mA is 0.51 V at ss and 85 C against 0.35 V at ss and -40 C, and
       no listed lever fits the budget
     - high
     - MP narrowed to 84 fingers and C_G raised with the floor corrected
       (R43): 192.9 mV at ff_hot, 178.0 at tt, 152.8 at ss_cold. The crossing
       miss and its analysis stand in signoff/pending
     - apareg30 undershoot; make crossings (apareg30)
   * - R43
     - apareg30's floor clamps in regulation: with MSN at 1.32 MCUR units the
       clamp sits 5.5 % above MCUR's share at ss_cold and no load and below it
       at 30 mA, so the slow loop opens
     - high
     - Seen in the runs as well (clamp node at 0.48 to
       0.88 V, psrr at 1 kHz -21 dB at 30 mA, the slow crossover up to
       7.7 MHz). MSN at 1.14 units: clamp node 0.21 to 0.37 V, the floor
       still clamps in floor_loop at every corner (doc/failures.rst,
       section 30). Not run under mismatch at 30 mA beyond the trim rows
     - apareg30 function (prints the clamp node), floor_loop, psrr_1k, trim
       (20 samples at 0, 1 and 30 mA)
   * - R44
     - Entering power-down, VBD is pulled to VSS within nanoseconds while VB
       decays through R_F (300 ns), so MNU's Vgs grows and the mirror drives
       up to 1.4 to 2.1 mA into G against MPD for a few hundred ns
     - high
     - Moving the discharge to VB (to VSS or to VOUT) cuts the pulse but
       made the restart after a 100 ns EN-low pulse overshoot (2.00 V at
       ss_cold); VBD to VSS stays. Not fixed: the pulse ends in MPD and
       VSS and no row holds it; a bench of the power-down entry is not built
     - signoff/pending (apareg30_pd_entry)
   * - R45
     - VB is starved in a wake-up: I_R copies MCUR, which the floor holds
       low early on, so C_VB charges late and the pull-up's current arrives
       after the 5 us point
     - medium
     - The wake-ups settle within 2 % in 3.1 us at worst (wakeup, three
       corners and ten samples). The 2.04 V overshoot of one ss_cold sample,
       first laid on MNR's drain junction (doc/failures.rst, section 32),
       went with the op-amp's early pull-down of R50; no keeper for VBD is
       built
     - wakeup, wakeup_mismatch, peak_restart_mismatch
   * - R46
     - At trim code 15 with the nominal reference (VOUT 1.92 V), 30 mA and
       ss_cold, G needs 70 mV more than the supply less MCUR's vdsat, so the
       regulator cannot regulate; a wider MP does not reach it
     - high
     - Confirmed: the loops run at code 15, 30 mA and ss_cold finds no
       regulating operating point. A trimmed die at code 15 has a low
       reference and sits at 1.80 V, so the whole loop at code 15 is read up
       to 10 mA and code 0 at 30 mA, and the gap stands in signoff/pending
     - pm_loop_codes (0 to 10 mA), pm_loop_code0_full; signoff/pending
       (apareg30_code15_full)
   * - R47
     - apareg30's release peak keeps 4 mV at the hot crossing, less than
       half a trim step (7.2 mV)
     - medium
     - After the resizing: 1.960 V at ff_hot (20 mV) and 1.987 V at the
       ss, 85 C, 3.15 V crossing, which misses and is pending
     - peak_release; make crossings (apareg30)
   * - R48
     - The mirror's diode MQD (4/0.5 um at about 1 uA) has 15 % current
       sigma, about +-3.4 dB on the pull-up's loop gain at 3 sigma, which can
       move the fast loop's crossing
     - medium
     - Not changed: longer mirror units move Q's pole into the local loops'
       crossover. No loop row is run under mismatch; stated in the datasheet
       as not verified
     - not covered (datasheet, section 10)
   * - R49
     - C_VB drawn as one 50 x 50 um MIM cannot be generated: the kit's
       generator stops at 30 x 30 um
     - low
     - To be drawn as four 25 x 25 um MIMs in parallel when the core is
       drawn
     - apareg30_core's layout and LVS (not built)
   * - R50
     - Restart after a 100 ns EN-low pulse at no load: the first stage's
       current through Cc cancels OG's early pull-down and LIM winds up
       (2.07 V, ss_cold mismatch)
     - high
     - One VBN and two VSN units outweigh it
     - peak_restart_mismatch (wakeup)

2. Notes
========

The loops are read in an order that proves the whole regulator stable. The
gate boost is read at VOUT_AC with the fast and slow loops opened for AC, the
fast loop at CS_IN with the slow loop open and the boost closed, and the slow
loop at OG with both others closed. The product of the three return differences
is the loop determinant, so no ratio read this way has right-half-plane poles
and the three Bode margins together show stability. Read with the slow loop
closed, the fast ratio peaked near 180 degrees and read about 7 degrees high,
because the slow loop alone, with the fast loop open, is unstable. The boost
ratio is band-pass (it rises through 0 dB near 0.15 MHz and falls near 15 to
28 MHz), which is why the margin is taken at every crossing.
