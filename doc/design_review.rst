.. ==============================================================================
.. design_review.rst        review findings and the tests that cover them
.. ==============================================================================

=============
Design review
=============

1. Findings
===========

The plan was reviewed before design work by reading and hand calculation. The
table below keeps one line for each finding: the failing case, its severity, the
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
     - model_agreement (pending: the model is not built yet)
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

2. Notes
========

Two things found while building are recorded here because they change how a
figure must be read. The fast loop's return ratio at the CS_IN break peaks with
a phase near 180 degrees, not 0: above the gate node's pole the closed slow loop
presents a slightly negative conductance at G, because the op-amp lags more than
90 degrees there. The slow loop with the fast loop open is therefore unstable on
its own, and the ratio at the CS_IN break has right-half-plane poles. The whole
regulator is stable (every transient bench settles), and the margin read at the
last falling crossing describes the fast loop near its crossover, where the slow
loop's effect is small. The loops bench prints the phase at the peak for this
reason.
