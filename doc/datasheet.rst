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
MCUR so that FB equals the soft-started reference VREF_SS. The op-amp's output
stage has its source on VDD and takes its Miller capacitor from a first-stage
output loaded by a mirror on VDD, so OG follows the supply and MCUR's
source-gate voltage stays put when VDD moves. A gate boost of two
small class-AB drivers on G, coupled to the output by MIM capacitors, damps
the gate and output nodes and speeds G on load steps. A floor on OG bounds the
current of MCUR during wake-up and supply ramps. A 13.0 kOhm bleed keeps about
138 uA in MP at no load. EN powers the macro down, and TRIM[3:0] trims the
output in steps of about 0.8 %.

::

   VDD ──┬──────────────────────────────────────────┬─────────────────────┐
         │                                          │ drain               │ DNW
    MCUR ┤◄─ OG ◄─ apareg_opamp ◄─ (+) FB            MP (body = VOUT)      │
         │    ▲  ▲                ◄─ (-) VREF_SS     │ source              │
         │    │  └─ LIM ◄── floor: copy of MCUR vs   │                     │
         │    └──── push ◄─ replica of MCS at VREF_SS│                     │
   G ────┴──── C_G (MIM) ── MPD (EN_B) ──────────────┴──── VOUT ─┬─ bleed 13.0 kOhm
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
ff_hot (ff, 3.45 V, 85 C, low resistors and capacitors). The plots are drawn
by make plots from runs of the design as committed.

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
Load capacitance               10 pF; stable up to 25 pF (section 4.1)
Load steps                     0 to 10 mA and 10 to 0 mA with 100 ns linear edges, each from a settled output
Reference                      1.200 V through 10 kOhm
EN and TRIM                    through 1 kOhm, 10 ns edges
============================== =========================================================

No external capacitor is needed. The characteristics are given with 10 pF on
VOUT. The supplied domain may bring up to 25 pF: there the whole loop keeps at
least 45 deg at every trim code and light load over the whole operating range
(35 pF at the three sign-off corners). Only the loop's stability was run with
more than 10 pF (section 4.1).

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
     - 0.0006
     - 0.18 (mean)
     - 0.401
     - %
     - trim, three corners
   * - Output error untrimmed (code 8)
     - 0, 1, 10 mA, 20 samples a corner
     - 0.0006
     - 0.24 (mean)
     - 0.690
     - %
     - trim, three corners
   * - Quiescent current
     - enabled, no load
     - 186.2 (ss_cold)
     - 215.9
     - 251.5 (ff_hot)
     - uA
     - quiescent, three corners
   * - Power-down current
     - EN low, no load
     - 0.003 (ss_cold)
     - 0.005
     - 0.067 (ff_hot)
     - uA
     - powerdown, three corners
   * - Line regulation
     - 3.15 to 3.45 V, 1 mA
     - 0.09
     - 0.12
     - 0.18
     - mV/V
     - line, three corners
   * - Line regulation
     - 3.15 to 3.45 V, 10 mA
     - 0.09
     - 0.12
     - 0.21
     - mV/V
     - line, three corners
   * - Load regulation
     - 0 to 10 mA, DC
     - -0.0023
     - -0.0002
     - -0.0001
     - mV/mA
     - line, three corners
   * - Undershoot
     - 0 to 10 mA step
     - 111.8
     - 139.4
     - 154.3
     - mV
     - load_step, three corners
   * - Peak after release
     - 10 to 0 mA step
     - 1.884
     - 1.900
     - 1.910
     - V
     - load_step, three corners
   * - Recovery to 1 %
     - 0 to 10 mA step
     - 43
     - 43
     - 151
     - ns
     - load_step, three corners
   * - Phase margin, fast loop
     - 0 to 10 mA, code 0, 8, 15
     - 88.9
     - 92.8
     - 
     - deg
     - loops, three corners
   * - Phase margin, whole loop
     - 0 to 10 mA, code 0, 8, 15
     - 82.6
     - 88.5
     - 
     - deg
     - loops, three corners
   * - Phase margin, whole loop
     - 35 pF, 0 and 0.1 mA, code 0, 8, 15
     - 46.7
     - 48.6
     - 
     - deg
     - loops, three corners
   * - Phase margin, slow loop
     - 0 to 10 mA
     - 64.1
     - 71.6
     - 
     - deg
     - loops, three corners
   * - Wake-up to 2 %
     - 1 mA, 10 samples
     - 2.10
     - 2.60
     - 3.13
     - us
     - wakeup, three corners
   * - Output peak in wake-up
     - 1 mA, 10 samples
     - 1.790
     - 1.799
     - 1.806
     - V
     - wakeup, three corners
   * - Output peak on supply ramp
     - EN high, 1 us, 10 us and 1 ms ramps
     - 1.799
     - 1.799
     - 1.800
     - V
     - powerup, three corners
   * - Supply rejection, VOUT/VDD
     - 1 kHz, 0 to 10 mA
     - 
     - -78.3
     - -76.0
     - dB
     - psrr, three corners
   * - Supply rejection, VOUT/VDD
     - 1 MHz, 0 to 10 mA
     - 
     - -28.6
     - -26.9
     - dB
     - psrr, three corners
   * - Supply rejection, VOUT/VDD
     - 10 MHz, 0 to 10 mA
     - 
     - -6.7
     - -5.8
     - dB
     - psrr, three corners
   * - Output move on a supply step
     - 3.15 to 3.45 to 3.15 V, 1 us edges, 1 and 10 mA
     - 2.39
     - 2.42
     - 2.42
     - mV
     - line, three corners

The specification holds quiescent current at tt only (230 uA), and the
project holds it to 218 uA there (quiescent_margin). At tt the 215.9 uA are
138.5 uA of bleed, 10.0 uA of divider, 34.9 uA in MCS and MCUR, 7.0 uA in the
floor's copy, 7.0 uA in the gate boost, 13.2 uA in the op-amp and 5.0 uA in
the bias (quiescent bench and device currents of the same run, extracted
core). At ff_hot the bleed and the divider draw more, as their resistors are
low. The phase margins are the least over 0, 0.1, 1 and 10 mA; the fast loop
crosses 0 dB at 10.4 to 17.0 MHz, the slow loop at 1.7 to 2.9 MHz (loops,
three corners).

The fast and slow margins are read with the other loop opened or closed in
turn. The whole loop is read at one break, at the divider tap, with the fast
and slow loops broken together and the gate boost closed (the op-amp's input
pin AMP_IN on the driven side of the probe). It crosses 0 dB once, at 6.1 to
12.4 MHz. Its phase dips to -145 to -152 deg at 0.33 to 0.56 MHz, where the
slow path hands the gain over to the fast one and the loop gain is still 29 to 36 dB,
so the least margin wherever the gain is above 1 (pm_loop_mid, reported) is
28 to 35 deg at the three corners while the margin at the crossing is
82.6 deg or more.

The loop gains at tt are shown below (loops bench, extracted core, the return
ratios that pm_fast, pm_slow and pm_loop are read from).

.. image:: loop_gain_tt.png

Under mismatch the load step and the three loop margins move as follows (make
mismatch: load_step and loops with 10 fixed-seed samples at each corner,
extracted core, outside sign-off; the loops at no load and code 8). Each
figure is the worst sample.

=============================== ============ ============ ============
Figure, worst of 10 samples     tt           ss_cold      ff_hot
=============================== ============ ============ ============
Undershoot, 0 to 10 mA          141.6 mV     114.5 mV     156.2 mV
Peak after 10 to 0 mA           1.908 V      1.891 V      1.917 V
pm_fast at no load              86.1 deg     82.9 deg     93.9 deg
pm_slow at no load              70.5 deg     75.4 deg     63.3 deg
pm_boost at no load             88.1 deg     85.5 deg     91.2 deg
=============================== ============ ============ ============

The regulator rejects supply ripple in two ways. Below the slow loop's
crossover the loop holds FB on VREF_SS. Above it the op-amp's output follows
VDD: its second stage has its source on VDD, and its Miller capacitor comes
from the first-stage output LIM, which a mirror on VDD loads, so OG moves with
VDD and MCUR's current stays put. The supply rejection at tt is shown below
(psrr bench, extracted core, supply through 1 ohm, 10 pF, code 8).

.. image:: psrr_tt.png

The psrr rows hold VOUT/VDD at 1 kHz, at 1 MHz and at its worst from 100 Hz
to 10 MHz, at 0, 1 and 10 mA. The rows stop at 10 MHz. Near the fast loop's
crossover G is a capacitive divider between its capacitance to VDD (MP's
drain-gate capacitance, MCUR's drain junctions) and the fast loop, and VOUT
follows G whatever OG does. The rows at 1 kHz and 1 MHz are met; the worst up
to 10 MHz is not, and stands in signoff/pending.

=============================== ============ ============ ============
Figure                          tt           ss_cold      ff_hot
=============================== ============ ============ ============
VOUT/VDD at 1 kHz (worst load)  -78.3 dB     -79.4 dB     -76.0 dB
VOUT/VDD at 1 MHz               -28.6 dB     -26.9 dB     -30.5 dB
VOUT/VDD at 10 MHz              -6.7 dB      -7.9 dB      -5.8 dB
MCUR current per volt, 1 MHz    8.6 uA/V     8.5 uA/V     8.5 uA/V
MUP current per volt, 1 MHz     3.3 uA/V     3.6 uA/V     3.9 uA/V
MCUR current per volt, 10 MHz   40.6 uA/V    37.3 uA/V    45.4 uA/V
MUP current per volt, 10 MHz    22.6 uA/V    22.9 uA/V    23.0 uA/V
=============================== ============ ============ ============

The last four lines are the AC drain currents of MCUR (five units) and of the
boost's pull-up MUP (four units) per volt of VDD at no load, from lone copies of one unit
of each on the same voltages, so that each supply path into G is seen alone.
With OG tied to VSS, as before this revision, MCUR carried 397 uA/V at 1 MHz
and VOUT/VDD was +9.3 dB.

A supply step between 3.15 and 3.45 V with 1 us edges moves the output by
2.3 to 2.4 mV at 1 and 10 mA (line bench), with no excursion beyond 1 %
(line_step row, at most 20 mV).

4.1 Load capacitance and output impedance
-----------------------------------------

At light load MP carries only the bleed and the divider, so the output pole
gm(MP)/C_L is lowest there, and it falls inside the whole loop's crossover as
the load capacitance grows. The whole loop was swept from 10 pF to 1 nF at
0 and 0.1 mA, codes 0, 8 and 15, at the three corners (make cload: the cload
bench of datasheet/apareg_datasheet.toml, extracted core, then
tools/cload_range.py). The worst point of each capacitance was ff_hot at no
load and code 0.

=============== ================ =============== ================
C_L             Least margin     C_L             Least margin
=============== ================ =============== ================
10 pF           82.6 deg         50 pF           35.2 deg
20 pF           65.1 deg         70 pF           25.1 deg
30 pF           51.8 deg         100 pF          14.9 deg
35 pF           46.7 deg         150 pF          4.2 deg
40 pF           42.3 deg         200 pF to 1 nF  no margin
=============== ================ =============== ================

The largest load capacitance at which the whole loop keeps 45 deg at every
code and light load at the three corners is 35 pF (40 pF at code 8 alone),
and pm_loop_cmax holds it in sign-off. From 200 pF on the phase reaches
-180 deg while the gain is above 1 at ff_hot. The crossings of the ranges
(make crossings' corners, loops bench at 20 to 35 pF) are worse at fast, hot
and high supply: ff at 85 C and 3.45 V with high passives gives 49.6 deg at
25 pF, 44.2 deg at 30 pF and 39.8 deg at 35 pF (no load, code 0), so the range
over the whole operating range is 25 pF, and that is the figure of section 3.
The load step, wake-up and supply rejection were run with 10 pF only.

The closed-loop output impedance at tt is shown below (zout bench, extracted
core, 10 pF, code 8). Its magnitude is 0.46 ohm at 100 kHz and 19 ohm at
1 MHz at no load (0.017 and 0.65 ohm at 10 mA), and it peaks at 642 ohm near
24 MHz at no load and 29 ohm near 150 MHz at 10 mA, above which the 10 pF
takes over. From below 10 kHz to about 4 MHz its phase lies above 90 deg at
every load (a negative real part, up to 143 deg near 0.6 MHz). This is the
whole loop's mid-band phase dip seen from the output. Load transients other
than the 0 to 10 mA step were not run against it.

.. image:: zout_tt.png

4.2 Output noise
----------------

The output noise density at tt is shown below (noise bench, extracted core,
supply through 1 ohm, VREF 1.200 V behind 10 kOhm, 10 pF, code 8). Below a
few kHz the flicker noise of the op-amp's input pair dominates. From there to
the soft-start's corner near 260 kHz the soft-start's 300 kOhm (about
106 nV/sqrt(Hz) at the output) is as large as the pair's thermal noise. Above
that corner the pair and the 200 kOhm degeneration of the op-amp's folding
sinks dominate, until the density falls off above a few MHz. The load moves
the density by less than 0.3 % up to 1 MHz.

.. image:: noise_tt.png

The densities (nV/sqrt(Hz)) and the integral (uV rms) at tt are as follows
(noise bench, extracted core).

======= ========== ========== ========== ==================
Load    1 kHz      100 kHz    1 MHz      10 Hz to 100 kHz
======= ========== ========== ========== ==================
0 mA    207.2      147.3      116.1      49.27
1 mA    207.2      147.3      115.8      49.27
10 mA   207.2      147.3      115.8      49.27
======= ========== ========== ========== ==================

Over the corners the highest figure of the three loads is as follows (noise
bench, extracted core, one run at each corner).

=============================== ============ ============ ============
Figure, worst of 0, 1 and 10 mA tt           ss_cold      ff_hot
=============================== ============ ============ ============
Density at 1 kHz                207.2        189.1        221.2
Density at 100 kHz              147.3        134.8        153.9
Density at 1 MHz                116.1        104.4        121.8
Integral, 10 Hz to 100 kHz      49.27        45.33        51.35
=============================== ============ ============ ============

The figures include the bench's own resistors (19.3 nV/sqrt(Hz) at 1 kHz at
tt, mostly the 10 kOhm on VREF) but not the reference's own noise, because the
bench's source is ideal. A reference's noise reaches the output 1.5 times
larger up to the soft-start's corner. The kit's poly resistors make noise in
these runs. At 1 kHz and tt they give 130.9 nV/sqrt(Hz) together, of which
the soft-start gives 105.8 and the core's divider and bleed 38.6.

The runs deviate from the kit in one point. The kit's thermal noise model of
nfet_g5v0d10v5 (tnoimod 1) gives a device in deep triode a negative density,
which ngspice reads as nan, while in saturation it is sound. The noise bench
therefore finds every nfet_g5v0d10v5 whose gate is more than 1 V above its
lower terminal and which has less than 20 mV across it, in an operating
point of the regulator at each load, and moves exactly those to the
charge-based thermal model (tnoimod 0) before .noise. At code 8 it finds 11
devices at every load and corner: the two halves of the closed T3 trim switch,
the soft-start's series switch on VREF, and eight logic pull-downs whose
outputs are low (two in the EN Schmitt trigger, one each in the EN
pre-driver and the EN_B driver, and four in the trim buffers). With the kit's
model ten of them read nan, all but the soft-start's switch, and the total at
1 kHz and tt reads 0.1 nV/sqrt(Hz) lower, because they lie off the signal
path.

The charge-based model was first checked on a lone trim switch (w = 20 um,
l = 0.5 um, two fingers, gate at VDD, 10 uA and about 1 mV across it) in the
same bench run. The kit's model reads nan at 1 kHz and 1 MHz. With tnoimod 0
the density squared is the following share of 4kT Ron, with Ron taken from a
step of the drain current from 10 to 20 uA.

=============================== ============ ============ ============
Lone trim switch                tt           ss_cold      ff_hot
=============================== ============ ============ ============
Ron                             105.6 ohm    90.5 ohm     117.6 ohm
Share of 4kT Ron at 1 kHz       0.82         0.78         0.85
Share of 4kT Ron at 1 MHz       0.80         0.76         0.84
=============================== ============ ============ ============

The charge-based model thus reads a closed switch 8 to 13 % low in density.
The 11 devices give 9.0 nV/sqrt(Hz) at the output at 1 kHz and tt against
207 nV/sqrt(Hz) in all, so that error moves no figure above by more than
0.1 %.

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

With EN low, MPD holds G at VSS, OG and the op-amp's first-stage output are
held at VDD, the bias is cut, C_ss is discharged and VREF is disconnected, and
the macro draws at most 0.067 uA (ff_hot). On EN rising the bias starts in
about 50 ns, VREF_SS rises as an RC ramp (300 kOhm, 2 pF), and the floor makes
MCUR follow it through the replica of MCS, so the output follows the ramp with
no overshoot; the op-amp takes over as the ramp flattens. Most of the
op-amp's second-stage load is biased from VREF_SS, so it ramps with the
soft-start. Three load units that run as soon as the bias does bring OG down
before that, one on VBN and two on the op-amp's own sink bias. Together they
outweigh the first stage's full output current, so the first stage cannot
hold OG up through the Miller capacitor while the output lags the ramp, and
the op-amp does not meet a large error late and slew past the floor. The
output is within 2 % in 2.6 us at tt and at most 3.13 us over the corners and
samples (3.69 us with the first-stage output started at VSS, wakeup_rails),
and peaks at 1.806 V at most.

A 100 ns EN-low pulse restarts the ramp (wakeup_modes rows). With the 1 mA
load the output is empty by the end of the pulse. At no load only the bleed
discharges it, so the ramp restarts from a partly charged output. Both
restarts peak at 1.806 V at most under mismatch (10 samples at each corner,
row peak_restart_mismatch), and at 1.813 V in 50 samples at ss_cold (wakeup
bench). Supply ramps of 1 us, 10 us and 1 ms with EN high peak at 1.800 V at
most (powerup).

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
corner as one transistor load step and one transistor loop reading. The fast
loop has five nodes: G with C_G0, VOUT with C_out, coupled by Cgs and gm of
MP, FB behind R1, C_ff and R2 and joined to MCS's gate CS_IN, and the boost's
nodes BN and BP on their diodes, coupled to VOUT by C_BN and C_BP, coupled to G
by the mirrors' gate-drain charge, and mirrored four times into G. The slow
loop is the op-amp as an integrator at its GBW with a second pole and a slew
limit, driving MCUR. The load step integrates those nodes in time with MP's
current and gate capacitance, MCS, MCUR and the boost devices as tables of
lone kit devices, each scaled to the transconductance measured in the core's
own block run.

Gate charge is not reciprocal, and the model keeps both sides of each
coupling. G sees 1.49 pF to VOUT, but VOUT sees only 1.17 pF from G, because
part of a gate move couples to MP's drain. In the same way G sees 14.9 fF from
CS_IN through MCS's drain charge, while CS_IN sees only 3.1 fF from G.

The block runs are the regulator with its three loops opened for AC at its
operating point, with currents injected at G, VOUT, FB, BN and BP and drives
at CS_IN, OG and VOUT_AC (nodal matrix, transconductances, boost capacitors as
drawn, op-amp gain), lone copies of MP, MCS, MCUR, the boost's bias legs and
mirror units and the op-amp devices at that operating point (tables, bias
currents, Miller capacitor), the operating point at 27 C and 3.3 V for the
trim budget, and the loops deck at no load and code 8 for the transistors'
margins. Capacitances are read at 1 MHz and conductances at 10 kHz. With all
five nodes in the matrix every capacitance is flat within 0.1 % from 1 to
16 MHz and every conductance within 0.2 % from 10 kHz to 16 MHz, except the
divider's on FB, which rise 0.7 % (to VOUT) and 2.4 % (in all) by 16 MHz
because the poly's own capacitance is spread along the divider. The parameters
at the three corners are these (model bench, extracted core). The model bench
now stops at ss_cold on its own check of the boost's pull-up, whose size in
the core's run reads 3.77 units of the lone copy against 4 drawn (outside its
5 % tolerance), so every ss_cold figure of the model bench in this section,
the model's and its transistor runs' alike, is from an earlier run of the
bench, before the op-amp's second stage took its present load
(doc/failures.rst, section 33). The trim rows' figures are current.

============================== ============ ============ ============ ======
Parameter                      tt           ss_cold      ff_hot       Unit
============================== ============ ============ ============ ======
C_G0, BN and BP held           0.946        0.988        0.911        pF
Cgs, G to VOUT (wiring)        1.491        1.517        1.468        pF
Csg, VOUT to G (wiring)        1.168        1.172        1.168        pF
C_out (with 10 pF)             10.50        10.53        10.47        pF
C_ff                           1.574        1.759        1.399        pF
C_FB, with CS_IN               0.206        0.215        0.197        pF
CS_IN, of it from G            54.0, 3.1    54.2, 3.0    54.3, 3.3    fF
MCS drain charge, G sees       14.9         14.9         15.0         fF
R1, R2                         60.0, 120    65.9, 132    53.2, 107    kOhm
gm(MP) at no load              2.71         3.15         2.57         mS
gm(MCS)                        161          172          153          uS
gm(MCUR)                       359          350          367          uS
C_BN, C_BP as drawn            0.688, 0.140 0.772, 0.159 0.610, 0.123 pF
BN, BP beyond C_BN, C_BP       33.2, 28.6   33.4, 28.3   33.2, 28.9   fF
Mirrors' drain charge, G sees  8.1, 6.5     8.1, 6.4     8.1, 6.7     fF
Bias of BN's, BP's leg         0.99, 1.07   0.80, 0.85   1.23, 1.36   uA
gm(MDN), gm(MUP), model        66.0, 49.5   69.9, 47.7   67.3, 53.1   uS
gm(MDN), gm(MUP), core         66.0, 48.5   69.9, 45.2   68.5, 54.3   uS
Boost below the diodes' corner 3.46         3.92         2.95         pF
Op-amp GBW                     1300         1020         1666         kHz
Op-amp slew                    1.49         0.89         2.40         V/us
============================== ============ ============ ============ ======

MP is not linear over the step, so the model takes its Vgs and gate charge
from the lone device's tables. At tt the table gives the following.

============ ========= ================== ======== ==========
Id           Vgs       Gate charge        gm       Cgs
============ ========= ================== ======== ==========
0.15 mA      0.693 V   0 (no-load point)  2.73 mS  1.49 pF
1 mA         0.800 V   0.16 pC            16.8 mS  1.53 pF
10 mA        0.979 V   0.44 pC            86.5 mS  1.56 pF
============ ========= ================== ======== ==========

The model's figures stand beside the transistors' as follows (model bench at
each corner, extracted core). The transistor undershoot is the load_step
deck, and the transistor margins are the loops deck at no load and code 8,
both run by the model bench in the same folder and on the same netlist as the
model's block runs. model_agreement holds the undershoot error to 20 % and
model_pm_error the fast-margin error to 5 deg, both at tt.

=============================== ========= ========= ========= ====
Figure                          tt        ss_cold   ff_hot    Unit
=============================== ========= ========= ========= ====
Undershoot, model               144.0     116.1     161.4     mV
Undershoot, transistors         139.4     111.8     154.3     mV
Undershoot error                3.32      3.88      4.62      %
pm_fast at no load, model       92.8      91.8      98.9      deg
pm_fast at no load, transistors 92.8      91.1      100.6     deg
pm_fast error                   0.01      0.73      1.77      deg
Fast crossover, model           14.9      16.6      13.0      MHz
Fast crossover, transistors     14.8      16.7      12.7      MHz
pm_slow at no load, model       72.7      74.9      69.9      deg
pm_slow at no load, transistors 71.6      77.3      64.1      deg
=============================== ========= ========= ========= ====

The model used to read its fast margin 6 to 15 deg high (97.6 against 89.9 deg
at tt, 112.1 against 97.6 deg at ff_hot), where before revision B it had read
4 to 7 deg high.
Compared term by term with the nodal matrix of the same run, the gap had
several causes, which the model now carries. Each line below is the model's
pm_fast at tt after that change and the ones above it (the model evaluated on
the block runs of the model bench at tt, extracted core, one change at a
time).

=================================================== ======== ==========
Model                                               pm_fast  Crossover
=================================================== ======== ==========
Before (lone C_BP of 14 um, boost scale 0.81)       97.6 deg 15.4 MHz
C_BN and C_BP as drawn, from the core's own run     94.2 deg 15.1 MHz
CS_IN's capacitance without MCS's Miller share      92.7 deg 15.5 MHz
MCS's drain charge from CS_IN into G                92.0 deg 15.6 MHz
BN's and BP's whole capacitance                     89.7 deg 16.0 MHz
Mirrors' gate-drain charge, C_G0 with BN, BP held   88.8 deg 16.4 MHz
Diode nodes' conductance beyond gm                  89.0 deg 16.3 MHz
BP's leg at its own bias current                    89.9 deg 16.1 MHz
=================================================== ======== ==========

The largest cause came with revision B. The lone copy of C_BP that the model
bench measured stayed at 14 x 14 um (0.40 pF) when the core's went to 8 x 8 um
(0.13 pF), and the boost scale, which sized both capacitors so that 4 (C_BN +
C_BP) met the measured 3.45 pF, then read 0.81. The model carried 0.54 pF on BN
and 0.33 pF on BP in place of 0.69 and 0.14 pF, so its boost pushed 103 + 32j
uS into G per volt of VOUT at 16 MHz against the core's 89 + 33j uS. The
smaller C_BP also raised BP's diode corner to about 12 MHz, near the crossover,
where the node's capacitance beyond C_BP (29 fF with wiring, junctions and the
coupling to G, against the 15 fF of its five gates that the model counted) sets
how much of VOUT reaches MUP. CS_IN's capacitance was read from the CS_IN drive
at 1 MHz, where G swings 23 times CS_IN and MCS's gate-drain charge adds 36 fF
to the 56.9 fF of the gates and wire. At the crossover G swings only 1.4 times
CS_IN. BN and BP were left out of the nodal matrix, so their coupling to G
folded into G's row, which then moved near the crossover (C_G0 2 % lower, 0.9
uS more conductance at 16 MHz). BP's leg is copied once more than BN's (MBS,
MBM, MBK) and carries 8 % more current at tt, so gm(MUP) read 3 % low with BN's
bias. The capacitors now come from the core's own VOUT_AC drive, so a copy that
no longer matches the core cannot return. What is left at tt is the divider's
conductance at the crossover (about 0.2 deg) and gm(MUP), 1.9 % above the
core's with the lone leg's bias.

These changes moved the model's undershoot at tt from 132.4 to 137.6 mV against the
transistors' 133.3 mV (0.71 % to 3.21 %, core before the quiescent budget of
failure note 24). The capacitors as drawn give 2.8 mV
of it, because the boost's pull-up now takes 0.14 pF from VOUT in place of
0.33 pF, and the other changes add the rest in small parts. The slow margin
at no load reads 6.0 deg high at ff_hot and 2.4 deg low at ss_cold; that gap
was not traced.

The offset and trim budget adds the op-amp's input offset (Pelgrom
coefficients of the kit's 5 V devices and res_high_po, with the pair's gm
and the gm and degeneration resistors of the folding sinks and the mirror from
the block runs), the divider's ratio error, the
trim step and the shift from the trim conditions to the corner. The model's
expected worst of 20 samples stands beside the trim rows' worst of their 20
samples as follows.

=============================== ========= ========= ========= ====
Figure                          tt        ss_cold   ff_hot    Unit
=============================== ========= ========= ========= ====
Sigma of op-amp offset, model   3.17      3.13      3.22      mV
Sigma of VOUT, model            0.27      0.27      0.28      %
Untrimmed, worst of 20, model   0.64      0.62      0.67      %
Untrimmed, worst of 20, trim    0.67      0.66      0.69      %
Trimmed, worst of 20, model     0.39      0.40      0.40      %
Trimmed, worst of 20, trim      0.36      0.34      0.40      %
=============================== ========= ========= ========= ====

The trimmed error is half a trim step (0.41 %) and the small drift between the
trim conditions and the corner; the samples' worst lies at most 0.06 % below
the model's. The untrimmed worst of the samples is 0.02 to 0.04 % above the
model's; their spread (sigma of the read VOUT 5.3 mV, 0.30 %, trim bench at
tt) is a little wider than the model's 0.27 %. The model expects the worst of 20
samples at 2.16 sigma plus the systematic error (0.05 % at tt). The offset is
the input pair's (3.0 mV of 3.17 mV at tt); the folding sinks add 0.65 mV and
0.32 mV (threshold and resistors) and the PMOS mirror 0.70 mV and 0.16 mV in
quadrature, as their 200 kOhm degeneration lowers their gm against the
pair's. Before
revision B the NMOS mirror of the first stage dominated with 5.4 mV of 6.2 mV.

9. Layout and area
==================

apareg_core is drawn by layout/apareg_core.tcl from the kit's Magic device
generators and passes Magic's and the kit's KLayout DRC and netgen LVS
(signoff/apareg_core.toml). It measures 228.0 x 100.6 um (22927 um2). MP sits
in its own deep n-well tub next to the gate node's rows, with the divider in
common centroid and C_ff beside FB. The op-amp, bias, soft-start and logic are
not drawn; their area is not included.

.. image:: core_layout.png

10. What is not verified
========================

The following were not simulated or not drawn, and are stated here rather
than implied.

- Load capacitance above 10 pF was run for the whole loop's stability only
  (section 4.1); load edges other than 100 ns were not run. A 0 to 10 mA step
  that starts before the output has settled from the previous release (a 0
  to 10 mA square load at 2 MHz) undershoots by more than the specification's
  200 mV at ss, 85 C, 3.15 V.
- Wire resistance: the extraction is capacitance only; the load path is
  computed by hand (section 5).
- The p-well junction of MP stands in as 200 fF of MIM, because the kit's pw2dn
  diode gave ngspice a false operating point with EN low.
- The op-amp, bias, soft-start and logic are schematics with estimated wire
  loads; only the core is drawn.
- Output noise was run at code 8 only, without the reference's own noise,
  and with the devices in deep triode on the charge-based thermal model
  (section 4.2).
- Supply rejection above 10 MHz is shown as a curve at tt only; the rows stop
  at 10 MHz, and the worst figure up to 10 MHz is not met.
- Mismatch was run for the trim (20 samples a corner) and wake-up (10 samples)
  rows, and once for the load step and the three loop margins (10 samples a
  corner, section 4); the loop margins under mismatch are at no load and code
  8 only. The floor's margin and the supply rejection are nominal.
- Supply ramps shorter than 1 us and ripple on EN or TRIM alone were not run;
  the psrr bench moves EN and TRIM with VDD.
- The model's slow-loop margin at no load differs from the transistors' by up
  to 6 deg (section 8); the cause was not traced.
- The model and trim command benches run ngspice without the settings file
  that signoff keeps beside its runs, which the plain decks and the noise bench
  use. On the lone trim switch of the noise bench that moves Ron from 101.8 to
  105.6 ohm; what it moves in the model and trim figures was not measured.
- Reliability (electromigration beyond the load path's widths, ageing,
  latch-up) was not analysed.
- There is no synthesised logic, so the sign-off's RTL, flow and logic-fault
  items have nothing to judge.

11. Pending rows
================

signoff/pending lists what is not met, and CI prints it. At this revision it
holds the stretch undershoot (139.4 mV at tt and 154.3 mV at ff_hot against
120 mV, load_step, extracted), the worst supply rejection up to 10 MHz
(-5.8 dB at ff_hot against -15 dB, psrr, extracted; unmet after three recorded
attempts), the p-well junction's stand-in, and the wiring capacitance of the
drawn core above the plan's budgets (every row holds with it).

For apareg30 it holds the core's layout and its extracted rows (not built),
the stretch undershoot, the supply rejection at 1 MHz and 30 mA and the worst
supply rejection, the gap at code 15 and 30 mA, the power-down entry, the
loops under mismatch and the misses at the crossings (section 12.5).

12. The 30 mA variant apareg30
==============================

apareg30 is apareg rated 0 to 30 mA with 10 pF. It has the same ports, the
same op-amp, bias, soft-start and logic, and its own core apareg30_core
(spice/apareg30_core.spice, top level spice/apareg30.spice). Every figure in
this section is from the schematic core with the wiring estimates of
spice/apareg30.spice (G and its coupling to VOUT at the pass device's layout
target per um, and the p-well junction as 1.0 pF of MIM from VOUT to VDD, both
taken for a 3.9 mm MP, about twice what the 1.95 mm MP as sized should give),
at the three corners of section 1, from `signoff sim signoff/apareg30.toml
BENCH`.

12.1 Core
---------

The undershoot for a 0 to 30 mA step with 100 ns edges is set in the first 5
to 10 ns, at 1 to 3 mA of load: G cannot move yet, VOUT falls until MP's Vgs
in weak inversion carries the load, and Cgs drags G down with it. The variant
therefore adds a pull-up that senses VOUT directly and is referenced to VOUT
and VSS. MNU has its source on VOUT and its gate on VB, a copy of the diode
voltage VBD (MNR on VOUT, fed by I_R from OG) filtered by 60 kOhm and 5 pF.
When VOUT falls faster than VB can follow, MNU's current rises exponentially
from about 1 uA, and a PMOS mirror whose diode follows VDD puts eight times
that into G. Its DC currents end in VOUT or replace part of MCUR's, so it adds
almost nothing to the supply current. The gate boost's VDD-referenced pull-up
MUP is kept at apareg's size, because a larger one cost the supply rejection
at 1 MHz (doc/failures.rst, section 28).

The following table lists the core's changes against apareg_core.

======================== ===================================== ==========================================
Part                     apareg_core                           apareg30_core
======================== ===================================== ==========================================
MP                       56 x 23.2 um (1.30 mm), L 0.5 um      84 x 23.2 um (1.95 mm), L 0.5 um
MCS                      4 units of 2.1/2 um (34.9 uA)         10 units (87 uA)
MCUR                     5 units of 24.3/2 um                  13 units of 24.3/2 um
Floor copy MSN           1 unit                                1.14 units (27.7/2 um)
C_G                      0.35 pF                               1.57 pF behind 2.6 kOhm
Boost pull-down          4 units on a 1-unit diode, 0.65 pF    16 units on a 4-unit diode, 0.8 pF
Boost pull-up            4 units, C_BP 0.13 pF                 unchanged
Bleed                    13.0 kOhm (138.5 uA)                  22.2 kOhm (81 uA)
Pull-up                  none                                  MBR, MNR (24 units), R_F, C_VB, MNU (5),
                                                               MQD, MQO (8), MVB
Divider, trim, C_ff      71 units, 1.5 pF                      unchanged
======================== ===================================== ==========================================

12.2 Quiescent budget
---------------------

The budget was set before the core was sized, with the bleed paying and the
pull-up as the source of the fast loop's extra drive. The table gives the
device currents of the quiescent bench's run at tt and no load, 20 us after
EN (schematic core). The pull-up's own currents (I_R, 4.3 uA, and MNU's,
0.9 uA) end in VOUT, so MP carries that much less of the bleed and divider
(86.0 uA), and its mirror's 7.1 uA into G replaces part of MCUR's (80.3 uA);
it adds no line.

=============================================== ==========
Item                                            uA at tt
=============================================== ==========
Bleed and divider (MP 86.0, pull-up 5.2)        91.2
MCS (MCUR, the mirror and MUP feed it)          87.1
Gate boost pair (16 MDN units)                  3.8
Gate boost bias legs (MBP, MBS, MBQ)            2.6
Floor copy (MSN)                                7.0
Op-amp                                          13.2
Bias                                            5.0
Sum                                             209.9
Supply current (quiescent)                      210.1
=============================================== ==========

The supply current is 210.1 uA against the specification's 230 uA and the
project's 218 uA.

12.3 Results
------------

The table gives the rows of signoff/apareg30.toml at the three corners
(schematic core). Loop margins are the lowest over 0, 0.1, 1, 10 and 30 mA.

========================================== ============ ========= ========= =========
Row                                        Limit        tt        ss_cold   ff_hot
========================================== ============ ========= ========= =========
Undershoot, 0 to 30 mA                     200 mV       178.0     152.8     192.9
Peak after 30 to 0 mA                      1.98 V       1.944     1.924     1.959
Recovery to 1 % (stretch)                  1000 ns      63        71        149
Headroom margin at 30 mA                   0 mV         239       29.9      452
pm_fast                                    50 deg       80.2      78.3      85.1
pm_slow                                    50 deg       72.5      77.2      66.6
pm_boost (boost and pull-up at VOUT_AC)    50 deg       73.1      84.1      67.2
pm_loop, whole loop                        50 deg       94.5      89.7      105.6
pm_loop_cmax, 35 pF, 0 and 0.1 mA          45 deg       56.4      56.9      60.1
pm_floor                                   50 deg       79.6      85.7      73.0
Quiescent current                          230 uA, tt   210.1     (173.5)   (248.7)
Power-down current                         2 uA, ff_hot (0.008)   (0.005)   0.111
Wake-up to 2 % at 1 mA                     5 us         2.60      3.11      2.11
Peak in wake-up, 10 samples                1.98 V       1.809     1.810     1.807
Restart peak, 100 ns EN-low, 10 samples    1.98 V       1.809     1.810     1.807
psrr at 1 kHz, 0 to 30 mA                  -50 dB       -77.7     -77.0     -72.9
psrr at 1 MHz, 0 to 30 mA                  -26 dB       -29.6     -20.3     -31.4
                                                                  (missed)
Worst psrr up to 10 MHz                    -15 dB       -9.8      -9.9      -9.3
                                                        (missed)  (missed)  (missed)
line_step, 1 and 30 mA                     20 mV        2.4       3.4       2.2
Model against transistors, undershoot      20 %, tt     11.4
========================================== ============ ========= ========= =========

Figures in parentheses are run at corners that the row does not judge. After
the production trim the worst of 20 samples is 0.38, 0.40 and 0.36 % at 0, 1
and 30 mA (trim, tt, ss_cold, ff_hot), and 0.69, 0.68 and 0.71 % untrimmed at
code 8.

12.4 Model
----------

The model bench holds the pull-up in its nodal matrix (eight nodes, with VBD,
VB and Q) and in the time integration of the step, from lone copies of MNU,
MNR and MQO checked against the core's own run. At tt it gives 198.3 mV
against the transistors' 178.0 mV (11.4 %, model bench, schematic core) and
a fast-loop margin 0.54 deg from the transistors'. Its split of the
undershoot is 90.9 mV of delay, 5.3 mV of slew of G and 102.1 mV of MP's
charge. Run with MNU held at its resting current the model gives 246.6 mV,
so the pull-up saves about 48 mV. The model holds I_R constant and reads
MQO's table at G's resting voltage.

12.5 Limits
-----------

- At trim code 15 with the nominal reference (1.92 V), 30 mA and ss_cold,
  G has no headroom and the regulator does not regulate. A die trimmed to
  code 15 has a low reference and an output of 1.80 V; that case is not run
  at 30 mA. The whole loop at code 15 is read up to 10 mA.
- The supply rejection at 1 MHz misses at 30 mA and ss_cold (-20.3 dB),
  because G sits close to VDD at full load (doc/failures.rst, section 31).
- Entering power-down the pull-up's mirror drives 1.4 to 2.1 mA into G
  against MPD for a few hundred ns (design review, R44); no bench holds it.
- No loop row runs under mismatch (design review, R48).
- The crossings of the ranges are listed in the README.
- The core is not drawn, so no figure is extracted.
