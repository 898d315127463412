.. ==============================================================================
.. datasheet.rst            apareg datasheet
.. ==============================================================================

=====================================================
apareg: capacitor-free 1.8 V linear regulator, SKY130
=====================================================

1. Description
==============

apareg is a hard macro that supplies a local 1.8 V logic domain from a 3.15 to
3.45 V supply, for loads of 0 to 10 mA, with no external capacitor. An NMOS
source follower (MP, 1.3 mm, isolated p-well over deep n-well with its body on
VOUT) passes the load current. Two loops share its gate G. The fast loop is a
common-source NMOS (MCS, gate on the divider tap FB) with a PMOS current source
(MCUR). The slow loop is a two-stage Miller op-amp that sets the gate OG of
MCUR so that FB equals the soft-started reference VREF_SS. A gate boost of two
small class-AB drivers on G, coupled to the output by MIM capacitors, damps
the gate and output nodes and speeds G on load steps. A floor on OG bounds the
current of MCUR during wake-up and supply ramps. A 12.5 kOhm bleed keeps about
144 uA in MP at no load. EN powers the macro down, and TRIM[3:0] trims the
output in steps of about 0.8 %.

::

   VDD ──┬──────────────────────────────────────────┬─────────────────────┐
         │                                          │ drain               │ DNW
    MCUR ┤◄─ OG ◄─ apareg_opamp ◄─ (+) FB            MP (body = VOUT)      │
         │    ▲  ▲                ◄─ (-) VREF_SS     │ source              │
         │    │  └─ LIM ◄── floor: copy of MCUR vs   │                     │
         │    └──── push ◄─ replica of MCS at VREF_SS│                     │
   G ────┴──── C_G (MIM) ── MPD (EN_B) ──────────────┴──── VOUT ─┬─ bleed 12.5 kOhm
         ├◄── gate boost: MDN (BN) and MUP (BP) ◄── C_BN, C_BP ◄──┤  (VOUT_AC)
         │                                                       │
    MCS ─┤◄── CS_IN ◄── FB ◄── divider 60k / 120k, C_ff, TRIM ◄──┘
   VSS ──┴───────────────────────────────────────────────────────────────────
   apareg_bias ─► VBP, VBN   apareg_softstart: VREF ─► VREF_SS   apareg_logic: EN, TRIM ─► EN_INT, EN_B, T0..T3

Every figure below names its run: the bench, the corner, and the netlist.
"Extracted" means the fast-loop core apareg_core as drawn and extracted
(capacitance only), with the op-amp, bias, soft-start and logic blocks as
schematics. "Model" means the Python model of section 8. The corners are tt
(3.3 V, 27 C), ss_cold (ss, 3.15 V, -40 C, high resistors and capacitors) and
ff_hot (ff, 3.45 V, 85 C, low resistors and capacitors).

2. Ports
========

The macro has the following ports. EN and TRIM are static levels of the 3.3 V
domain.

=========== ========= ===================== ==================================================
Port        Direction Range                 Function
=========== ========= ===================== ==================================================
VDD         supply    3.15 to 3.45 V        input supply
VSS         ground    0 V                   ground and substrate
VOUT        output    1.800 V, 0 to 10 mA   regulated output
VREF        input     1.200 V               reference, no DC load (tested behind 10 kOhm)
EN          input     0 or VDD              high: regulating; low: power-down
TRIM[3:0]   input     0 or VDD              output trim; code 8 gives 1.800 V
=========== ========= ===================== ==================================================

3. Operating conditions
=======================

Every characteristic below holds under these conditions and no others were
simulated.

============================== =========================================================
Condition                      Value
============================== =========================================================
Supply VDD                     3.15 to 3.45 V
Temperature                    -40 to 85 C
Load current                   0 to 10 mA
Load capacitance               exactly 10 pF from VOUT to VSS in every run
Load steps                     0 to 10 mA and 10 to 0 mA with 100 ns linear edges
Reference                      1.200 V through 10 kOhm
EN and TRIM                    through 1 kOhm, 10 ns edges
============================== =========================================================

No external capacitor is needed, and none other than the 10 pF was simulated.
A larger load capacitance lowers the output pole (section 8) and was not
verified.

4. Electrical characteristics
=============================

The table gives minimum, typical (tt) and maximum over the three corners, on
the extracted core unless the run says otherwise. Rows with samples give the
worst of 20 (trim) or 10 (wake-up) fixed-seed mismatch samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 20 10 10 10 8 24

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - Output after production trim
     - 0, 1, 10 mA, 20 samples a corner
     - 0.008
     - 0.22 (mean)
     - 0.434
     - %
     - trim, three corners
   * - Output error untrimmed (code 8)
     - 0, 1, 10 mA, 20 samples a corner
     - 0.028
     - 0.48 (mean)
     - 1.007
     - %
     - trim, three corners
   * - Quiescent current
     - enabled, no load
     - 191.9 (ss_cold)
     - 221.8
     - 258 (ff_hot)
     - uA
     - quiescent, three corners
   * - Power-down current
     - EN low, no load
     - 0.003 (ss_cold)
     - 0.005
     - 0.066 (ff_hot)
     - uA
     - powerdown, three corners
   * - Line regulation
     - 3.15 to 3.45 V, 1 mA
     - 0.18
     - 0.25
     - 0.43
     - mV/V
     - line, three corners
   * - Line regulation
     - 3.15 to 3.45 V, 10 mA
     - 0.18
     - 0.26
     - 0.54
     - mV/V
     - line, three corners
   * - Load regulation
     - 0 to 10 mA, DC
     - -0.0097
     - -0.0006
     - -0.0003
     - mV/mA
     - line, three corners
   * - Undershoot
     - 0 to 10 mA step
     - 101.9
     - 128.6
     - 143.2
     - mV
     - load_step, three corners
   * - Peak after release
     - 10 to 0 mA step
     - 1.900
     - 1.923
     - 1.940
     - V
     - load_step, three corners
   * - Recovery to 1 %
     - 0 to 10 mA step
     - 209
     - 261
     - 329
     - ns
     - load_step, three corners
   * - Phase margin, fast loop
     - 0 to 10 mA, code 0, 8, 15
     - 84.9
     - 90.2
     - 
     - deg
     - loops, three corners
   * - Phase margin, slow loop
     - 0 to 10 mA
     - 69.7
     - 75.3
     - 
     - deg
     - loops, three corners
   * - Wake-up to 2 %
     - 1 mA, 10 samples
     - 1.79
     - 2.51
     - 4.14
     - us
     - wakeup, three corners
   * - Output peak in wake-up
     - 1 mA, 10 samples
     - 1.792
     - 1.810
     - 1.829
     - V
     - wakeup, three corners
   * - Output peak on supply ramp
     - EN high, 10 us and 1 ms ramps
     - 1.868
     - 1.896
     - 1.907
     - V
     - powerup, three corners

The specification holds quiescent current at tt only (230 uA); at ff_hot the
bleed and the divider draw more, as their resistors are low. The phase margins
are the least over 0, 0.1, 1 and 10 mA; the fast loop crosses 0 dB at 17.4 MHz
at no load and 11.8 MHz at 10 mA (tt), the slow loop at about 0.48 MHz.

The loop gains at tt are shown below (loops bench, extracted core, the return
ratios that pm_fast and pm_slow are read from).

.. image:: loop_gain_tt.png

The response to a step of the supply is large, because the op-amp holds OG
against VSS while MCUR's source moves with VDD. The table gives the output's
move for VDD stepping between 3.15 and 3.45 V with 1 us edges (line bench).

=============================== ============ ============ ============
Figure                          tt           ss_cold      ff_hot
=============================== ============ ============ ============
Rise on 3.15 to 3.45 V, 1 mA    92.3 mV      81.8 mV      98.2 mV
Fall on 3.45 to 3.15 V, 1 mA    294.1 mV     314.4 mV     240.6 mV
Settling to 1 %, falling, 1 mA  1.78 us      2.26 us      1.49 us
Rise on 3.15 to 3.45 V, 10 mA   86.7 mV      77.6 mV      91.4 mV
Fall on 3.45 to 3.15 V, 10 mA   294.1 mV     314.5 mV     240.7 mV
Settling to 1 %, falling, 10 mA 1.79 us      2.27 us      1.49 us
=============================== ============ ============ ============

The output leaves 2 % on every such edge and recovers without ringing. Supply
edges this fast must be kept off VDD, or filtered ahead of the macro, where the
1.8 V domain cannot take a 0.3 V dip. The specification sets no limit on
supply steps.

5. Load step and load path
==========================

The load step at tt is shown below (load_step bench, extracted core, 0 to 10
to 0 mA with 100 ns edges at 2 and 12 us; the dashed line is 1.98 V). For the
step G must rise about 0.29 V and charge MP's gate by about 0.44 pC (table in
section 8). The gate boost supplies most of that current.

.. image:: load_step_tt.png

The load current crosses only MP's metal3 straps: 45.1 um wide over 16.6 um on
VDD and 17.1 um wide over 48.5 um on VOUT, which drop 1.50 mV at 10 mA at
0.047 ohm per square, a series resistance of 0.15 ohm (computed from the drawn
widths and lengths by `make layout`; the extraction holds no resistance). The
divider senses VOUT at the pin on its own wire, so this drop lies inside the
loop and is regulated out at DC; the simulated load regulation of section 4
does not contain it, because the extracted netlist has no wire resistance.
Wiring beyond the VOUT pin adds its own drop outside the loop.

6. Wake-up and power-down
=========================

With EN low, MPD holds G at VSS, OG is held at VDD, the bias is cut, C_ss is
discharged and VREF is disconnected, and the macro draws at most 0.066 uA
(ff_hot). On EN rising the bias starts in about 50 ns, VREF_SS rises as an RC
ramp (300 kOhm, 2 pF), and the floor makes MCUR follow it through the replica
of MCS, so the output follows the ramp with no overshoot; the op-amp takes
over as the ramp flattens. The output is within 2 % in 2.5 us at tt and at
most 4.14 us over the corners and samples, and peaks at 1.829 V at most. A
100 ns EN-low pulse restarts the ramp (wakeup_modes rows), and supply ramps of
10 us and 1 ms with EN high peak at 1.907 V at most (powerup).

The wake-up at tt with a 1 mA load is shown below (wakeup bench, extracted
core, EN rising at 2 us).

.. image:: wakeup_tt.png

7. Trim procedure
=================

The divider's lower leg ends in segments of 8, 4, 2 and 1 units that TRIM
shorts, so VOUT = VREF x (1 + 21 / (50 - code)): 1.704 V at code 0, 1.800 V at
code 8 and 1.920 V at code 15 with an ideal VREF. A die is trimmed from one
reading:

1. Read VOUT at code 8, 27 C, 3.3 V and no load.
2. Run ``production/apareg_trim.py VOUT_V``. It prints the code whose designed
   output (the reading scaled by the designed ratio of that code to code 8) is
   nearest 1.800 V, and the output expected at that code.
3. Set TRIM to that code.

For example, a reading of 1.746 V gives code 12 and an expected 1.8073 V. A
reading outside 1.6788 to 1.9071 V cannot be brought within half a step of
1.800 V by any code: the script then prints an error with the accepted range,
returns status 2 and no code, and the die is rejected. The sign-off's trim
bench calls the same functions.

The output error over the 20 samples at each corner, before and after the
production trim, is shown below (trim bench, extracted core).

.. image:: trim_error.png

8. Model
========

model/ holds a Python model of the regulator whose parameters come from block
simulations that the model bench (benches/model_bench.py) runs at the same
corner as one transistor load step. The fast loop has five nodes: G with C_G0,
VOUT with C_out, coupled by Cgs and gm of MP, FB behind R1, C_ff and R2 with
the capacitance on FB, and the boost's nodes BN and BP on their diodes,
coupled to VOUT by C_BN and C_BP and mirrored four times into G. The slow loop
is the op-amp as an integrator at its GBW with a second pole and a slew limit,
driving MCUR. The load step integrates those nodes in time with MP's current
and gate capacitance, MCS, MCUR and the boost devices as tables of lone kit
devices, each scaled to the transconductance measured in the core's own block
run.

The block runs are: the regulator with its three loops opened for AC at its
operating point, with currents injected at G, VOUT and FB and drives at CS_IN,
OG and VOUT_AC (nodal matrix, transconductances, boost admittance, op-amp
gain); lone copies of MP, MCS, MCUR and the boost and op-amp devices at that
operating point (tables, capacitors, bias); and the operating point at 27 C and
3.3 V for the trim budget. The parameters at the three corners are these
(model bench, extracted core).

======================== ========= ========= ========= ======
Parameter                tt        ss_cold   ff_hot    Unit
======================== ========= ========= ========= ======
C_G0                     0.971     1.011     0.937     pF
Cgs, G to VOUT (wiring)  1.495     1.522     1.472     pF
Csg, VOUT to G (wiring)  1.168     1.172     1.168     pF
C_out (with 10 pF)       10.50     10.53     10.47     pF
C_ff                     1.574     1.759     1.399     pF
C_FB                     0.231     0.242     0.223     pF
R1, R2                   60.0, 120 65.9, 132 53.2, 107 kOhm
gm(MP) at no load        2.80      3.26      2.66      mS
gm(MCS)                  173       186       164       uS
gm(MCUR)                 373       364       382       uS
Boost, 4 (C_BN + C_BP)   4.52      5.03      4.00      pF
Op-amp GBW               238       192       302       kHz
Op-amp slew              1.25      0.75      2.01      V/us
======================== ========= ========= ========= ======

MP is not linear over the step, so the model takes its Vgs and gate charge
from the lone device's tables. At tt the table gives the following.

============ ========= ================== ======== ==========
Id           Vgs       Gate charge        gm       Cgs
============ ========= ================== ======== ==========
0.15 mA      0.693 V   0 (no-load point)  2.73 mS  1.49 pF
1 mA         0.800 V   0.16 pC            16.8 mS  1.53 pF
10 mA        0.979 V   0.44 pC            86.5 mS  1.56 pF
============ ========= ================== ======== ==========

The model's figures stand beside the transistors' as follows (model bench for
the model and its own load_step run, loops bench for the transistor margins,
extracted core; the transistor margins are the least over 0, 0.1, 1 and
10 mA, which falls at no load or 0.1 mA). model_agreement holds the
undershoot error to 20 % at tt.

=============================== ========= ========= ========= ====
Figure                          tt        ss_cold   ff_hot    Unit
=============================== ========= ========= ========= ====
Undershoot, model               132.9     106.9     148.6     mV
Undershoot, transistors         128.6     101.9     143.2     mV
Undershoot error                3.3       4.9       3.8       %
pm_fast at no load, model       94.3      91.6      110.4     deg
pm_fast, transistors (least)    90.2      87.1      104.9     deg
pm_slow at no load, model       80.4      83.9      76.6      deg
pm_slow, transistors (least)    75.3      79.9      69.7      deg
=============================== ========= ========= ========= ====

The model reads its margins 4 to 7 deg high. Its capacitances are taken at
1 MHz and its conductances at 10 kHz, while the fast loop crosses near 16 MHz,
where the extracted nodal matrix has moved (C_G0 about 2 % lower, the
divider's poly adding conductance on FB). With the nodal matrix measured at
each frequency in place of the lumped values, and the model's own gate boost,
the fast margin at tt reads 89.9 deg against the transistors' 90.2 deg (the
model bench's block runs, evaluated once outside CI). MP's charge model is not
reciprocal: G sees 1.50 pF to VOUT, but VOUT sees only 1.17 pF from G, because
part of a gate move couples to the drain. The model keeps both.

The offset and trim budget adds the op-amp's input offset (Pelgrom
coefficients of the kit's 5 V devices and res_high_po, with the pair's and
mirror's gm and resistors from the block runs), the divider's ratio error, the
trim step and the shift from the trim conditions to the corner. The model's
expected worst of 20 samples stands beside the trim rows' worst of their 20
samples as follows.

=============================== ========= ========= ========= ====
Figure                          tt        ss_cold   ff_hot    Unit
=============================== ========= ========= ========= ====
Sigma of op-amp offset, model   6.20      6.54      5.91      mV
Sigma of VOUT, model            0.52      0.55      0.50      %
Untrimmed, worst of 20, model   1.16      1.21      1.16      %
Untrimmed, worst of 20, trim    0.97      0.96      1.01      %
Trimmed, worst of 20, model     0.39      0.39      0.42      %
Trimmed, worst of 20, trim      0.38      0.39      0.43      %
=============================== ========= ========= ========= ====

The trimmed error is half a trim step (0.41 %) and the small drift between the
trim conditions and the corner, and model and samples agree. The untrimmed
worst is about 20 % lower in the samples than the model predicts. The model
expects the worst of 20 samples at 2.16 sigma; the samples' mean error of
0.48 % (tt) implies a sigma of 0.60 % for a centred normal spread, so their
worst fell at about 1.6 sigma, within the spread of a maximum of 20. The
offset is dominated by the op-amp's NMOS mirror (5.4 mV of 6.2 mV at tt)
rather than its input pair.

9. Layout and area
==================

apareg_core is drawn by layout/apareg_core.tcl from the kit's Magic device
generators and passes Magic's and the kit's KLayout DRC and netgen LVS
(signoff/apareg_core.toml). It measures 228.0 x 98.3 um (22414 um2). MP sits
in its own deep n-well tub next to the gate node's rows, with the divider in
common centroid and C_ff beside FB. The op-amp, bias, soft-start and logic are
not drawn; their area is not included.

.. image:: core_layout.png

10. What is not verified
========================

The following were not simulated or not drawn, and are stated here rather
than implied.

- Load capacitance other than exactly 10 pF, and load edges other than 100 ns.
- Wire resistance: the extraction is capacitance only; the load path is
  computed by hand (section 5).
- The p-well junction of MP stands in as 200 fF of MIM, because the kit's pw2dn
  diode gave ngspice a false operating point with EN low.
- The op-amp, bias, soft-start and logic are schematics with estimated wire
  loads; only the core is drawn.
- Noise and PSRR over frequency were not run; the supply step of section 4 is
  the only supply-rejection figure.
- Mismatch was run for the trim (20 samples) and wake-up (10 samples) rows
  only; the loop margins and the load step are nominal at each corner.
- Reliability (electromigration beyond the load path's widths, ageing,
  latch-up) was not analysed.
- There is no synthesised logic, so the sign-off's RTL, flow and logic-fault
  items have nothing to judge.

11. Pending rows
================

signoff/pending lists what is not met, and CI prints it. At this revision it
holds the stretch undershoot (128.6 mV at tt and 143.2 mV at ff_hot against
120 mV, load_step, extracted), the p-well junction's stand-in, and the wiring
capacitance of the drawn core above the plan's budgets (every row holds with
it).
