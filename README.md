<!-- ========================================================================
     README.md               apareg datasheet and project guide
     ======================================================================== -->

# apareg: capacitor-free 1.8 V linear regulator for SKY130

apareg is a hard macro that supplies a processor's local 1.8 V logic domain from
3.15 to 3.45 V, for loads of 0 to 10 mA and up to 25 pF, with no external
capacitor. Two loops share one pass device. The fast loop is a common-source
NMOS (MCS, gate on the divider tap FB) with a PMOS current source (MCUR)
driving the gate G of an NMOS source follower (MP, 1.3 mm, isolated p-well over
deep n-well, body on VOUT). The slow loop is a two-stage Miller op-amp that sets
the gate OG of MCUR against the soft-started reference VREF_SS. Its output
stage has its source on VDD and its Miller capacitor comes from a first-stage
output loaded by a mirror on VDD, so OG follows the supply and MCUR's
source-gate voltage stays put when VDD moves. A gate boost
of two small class-AB drivers on G, whose gates are coupled to the output by
MIM capacitors, damps the gate and output nodes and speeds G on load steps and
releases. A floor on OG limits MCUR to 1.25 times what a replica of MCS draws
at VREF_SS, so the output stays bounded through wake-up and supply ramps in any
state of the op-amp. A resistive bleed keeps about 138 uA in MP at no load. EN
powers the macro down and TRIM[3:0] trims the output by about 0.8 % a step.

apareg30 is the same regulator for 0 to 30 mA, with the same ports and blocks
and its own core, which adds a pull-up of G referenced to VOUT and VSS
(section 3.1). Its core is not drawn yet, so its figures are from the
schematic core.

Every block is hand-written SPICE on the kit's devices (5 V transistors,
res_high_po resistors, MIM capacitors) and runs in ngspice. The fast-loop core
apareg_core is drawn by a Magic script (layout/) and passes DRC and LVS; every
row of the regulator's sign-off runs on its capacitance-only extraction, with
the op-amp, bias, soft-start and logic blocks as schematics. A Python model
(model/) predicts the loops, the load step and the trim budget from block
simulations. The datasheet is [doc/datasheet.rst](doc/datasheet.rst): ports,
operating conditions, electrical characteristics, the trim procedure and the
model.

## 1. Results

The table gives each row of the specification for both variants: apareg (0 to
10 mA) simulated with its core drawn and extracted (capacitance only), and
apareg30 (0 to 30 mA, section 3.1 and datasheet section 12) on its
schematic core with wiring estimates, because apareg30_core is not drawn yet.
Each figure is from `signoff sim signoff/apareg.toml BENCH --corner CORNER` or
`signoff sim signoff/apareg30.toml BENCH --corner CORNER` with the design as
committed. Corners: tt (3.3 V, 27 C), ss_cold (ss, 3.15 V, -40 C, high
resistors and capacitors), ff_hot (ff, 3.45 V, 85 C, low resistors and
capacitors). The rated load is 10 mA for apareg and 30 mA for apareg30, and
loop margins are the lowest over 0, 0.1, 1 and 10 mA, and 30 mA for apareg30.

| Row (bench)                              | Limit      | apareg tt | ss_cold | ff_hot | apareg30 tt | ss_cold | ff_hot |
|------------------------------------------|------------|---------|---------|---------|---------|---------|---------|
| netlist of the core                      |            | extracted | extracted | extracted | schematic | schematic | schematic |
| function: settled error, code 8          | ≤ 1.5 %    | 0.052   | 0.040   | 0.076   | 0.053   | 0.040   | 0.077   |
| undershoot, 0 to rated load (load_step)  | ≤ 200 mV   | 139.4   | 111.8   | 154.3   | 178.0   | 152.8   | 192.9   |
| undershoot, stretch (load_step)          | ≤ 120 mV   | missed  | met     | missed  | missed  | missed  | missed  |
| recovery to 1 %, stretch (load_step)     | ≤ 1000 ns  | 43      | 43      | 151     | 63      | 71      | 149     |
| peak after rated load to 0 mA (load_step) | ≤ 1.98 V  | 1.900   | 1.884   | 1.910   | 1.944   | 1.924   | 1.959   |
| pm_fast (loops)                          | ≥ 50 deg   | 92.8    | 91.1    | 100.6   | 80.2    | 78.3    | 85.1    |
| pm_slow (loops)                          | ≥ 50 deg   | 71.6    | 76.9    | 64.1    | 72.5    | 77.2    | 66.6    |
| headroom margin at rated load (headroom) | ≥ 0 mV, ss_cold | 350 (not a row) | 130 | 573 (not a row) | 239 (not a row) | 29.9 | 452 (not a row) |
| quiescent current (quiescent)            | ≤ 230 uA, tt | 215.9 | 186.2 (not a row) | 251.5 (not a row) | 210.1 | 173.5 (not a row) | 248.7 (not a row) |
| power-down current (powerdown)           | ≤ 2 uA, ff_hot | 0.005 (not a row) | 0.003 (not a row) | 0.067 | 0.008 (not a row) | 0.005 (not a row) | 0.111 |
| wake-up to 2 % at 1 mA (wakeup)          | ≤ 5 us     | 2.60    | 3.11    | 2.11    | 2.60    | 3.11    | 2.11    |
| peak during wake-up (wakeup)             | ≤ 1.98 V   | 1.799   | 1.799   | 1.799   | 1.800   | 1.801   | 1.799   |
| bias start-up (bias_start)               | 1          | 1       | 1       | 1       | 1       | 1       | 1       |
| trim after production trim (trim, worst of 20 samples) | ≤ 1.5 % | 0.36 | 0.34 | 0.40 | 0.38 | 0.40 | 0.36 |
| untrimmed error at code 8 (trim, worst of 20) | reported | 0.67 | 0.66 | 0.69 | 0.69 | 0.68 | 0.71 |
| model against transistors, undershoot (model) | ≤ 20 %, tt | 3.32 | not run | 4.62 (not a row) | 11.4 | | |

The project's own rows of apareg cover findings of the design review
(doc/design_review.rst) and the supply rejection (apareg30's are in datasheet
section 12.3):

| Row (bench)                                   | Limit     | tt    | ss_cold | ff_hot |
|-----------------------------------------------|-----------|-------|---------|--------|
| psrr_1k, VOUT/VDD at 1 kHz, 0, 1, 10 mA (psrr) | ≤ -50 dB | -78.3 | -79.4   | -76.0  |
| psrr_1meg, at 1 MHz (psrr)                    | ≤ -26 dB  | -28.6 | -26.9   | -30.5  |
| psrr_worst, 100 Hz to 10 MHz (psrr)           | ≤ -15 dB  | -6.7 (missed) | -7.9 (missed) | -5.8 (missed) |
| line_step, VDD 3.15-3.45-3.15 V in 1 us, 1 and 10 mA (line) | ≤ 20 mV | 2.42 | 2.39 | 2.41 |
| pm_boost, the gate boost's own loop (loops)   | ≥ 50 deg  | 90.3  | 88.2    | 93.0   |
| model_pm, the model's pm_fast at 0 mA (model)  | ≥ 50 deg, tt | 92.8 | not run | 98.9 (not a row) |
| model_pm_error, against the loops deck at 0 mA, code 8 (model) | ≤ 5 deg, tt | 0.01 | not run | 1.77 (not a row) |
| model_undershoot, the model's undershoot (model) | ≤ 200 mV, tt | 144.0 | not run | 161.4 (not a row) |
| pm_codes_0, pm_fast at code 0, 0 mA (loops)   | ≥ 50 deg  | 90.6  | 88.9    | 98.2   |
| pm_codes_15, pm_fast at code 15, 0 mA (loops) | ≥ 50 deg  | 95.7  | 94.3    | 103.9  |
| pm_floor, floor clamping, 0 and 1 mA (floor_loop) | ≥ 50 deg | 76.4 | 79.6  | 74.0   |
| wakeup_modes_time, 0 mA and 100 ns EN pulses at 1 and 0 mA (wakeup) | ≤ 5 us | 2.56 | 3.06 | 2.09 |
| wakeup_modes_peak (wakeup)                    | ≤ 1.98 V  | 1.799 | 1.799   | 1.799  |
| wakeup_mismatch, 10 samples (wakeup)          | ≤ 5 us    | 2.61  | 3.13    | 2.12   |
| peak_wakeup_mismatch, 10 samples (wakeup)     | ≤ 1.98 V  | 1.806 | 1.806   | 1.806  |
| peak_restart_mismatch, 0 mA and 100 ns EN pulses at 1 and 0 mA, 10 samples (wakeup) | ≤ 1.98 V | 1.806 | 1.806 | 1.806 |
| wakeup_rails_time, first-stage output from VSS and VDD (wakeup_rails) | ≤ 5 us | 2.59 | 3.69 | 2.10 |
| wakeup_rails_peak (wakeup_rails)              | ≤ 1.98 V  | 1.799 | 1.799   | 1.799  |
| peak_powerup, 1 us, 10 us and 1 ms VDD ramps, EN high, 0 and 1 mA (powerup) | ≤ 1.98 V | 1.799 | 1.799 | 1.800 |
| quiescent_margin, 5 % under the specification (quiescent) | ≤ 218 uA, tt | 215.9 | | |
| pm_loop, whole loop at the divider tap, code 8 (loops) | ≥ 50 deg | 88.5 | 94.2 | 84.6 |
| pm_loop_codes, whole loop at codes 0 and 15 (loops) | ≥ 50 deg | 86.4 | 92.1 | 82.6 |
| pm_loop_cmax, whole loop with 35 pF, 0 and 0.1 mA (loops) | ≥ 45 deg | 51.2 | 56.2 | 49.7 |
| pm_loop_cmax_codes, the same at codes 0 and 15 (loops) | ≥ 45 deg | 48.6 | 53.8 | 46.7 |
| pm_loop_mid, least margin where \|T\| > 1 (loops) | reported | 31.0 | 34.6 | 28.5 |
| trim_codes_rising, trim_table, trim_vref_low/high (trim_range) | see signoff/apareg.toml | tt only | | |

The rows are from `signoff sim signoff/apareg.toml BENCH --corner tt,ss_cold,ff_hot`
on the design as committed, the model rows included (the model bench that `make datasheet` also runs).
At ss_cold the model bench stops on its own check of the boost's pull-up,
whose size in the core's run reads 3.77 units of the lone copy against 4
drawn (outside its 5 % tolerance), so it gives no ss_cold figures; its rows
are judged at tt only.
The trim rows are from the trim bench with 20 samples at each corner (run by
`make plots`, which calls `signoff sim` on signoff/apareg.toml). psrr_worst is unmet and pending: its worst point is
always at 10 MHz, where G is a capacitive divider between VDD and VSS near the
fast loop's crossover, and the extracted core gives only -15.7 dB there even with
OG held ideally on VDD and the boost's pull-up removed (doc/failures.rst,
section 19).

Figures not met, and parts not built, are listed in signoff/pending with their
reasons.

The largest load capacitance is 35 pF at the three corners. Up to it the whole
loop, read at the divider tap with the fast and slow loops broken together,
keeps at least 45 deg at 0 and 0.1 mA, codes 0, 8 and 15 (`make cload`,
extracted core: 46.7 deg at 35 pF and 42.3 deg at 40 pF, both at ff_hot, no
load, code 0; at code 8 alone 40 pF holds). The rows pm_loop_cmax and
pm_loop_cmax_codes hold it in sign-off. At the crossing ff, 85 C, 3.45 V with
high passives it gives 39.8 deg at 35 pF and 49.6 deg at 25 pF (loops bench),
so the datasheet allows 25 pF over the whole operating range, and the miss at
35 pF stands in signoff/pending. Every other figure is with 10 pF, and the
datasheet (section 4.1) gives the sweep and the output impedance.

The crossings of the ranges (ss at -40 C with low passives, ss at 85 C and
3.15 V, ff at 85 C and 3.15 V, ff at -40 C and 3.45 V, ff at 85 C and 3.45 V
with high passives, tt with high and with low passives) were run outside CI on
apareg's extracted core by `make crossings` (tools/crossings.py: function,
load_step, loops, floor_loop, wakeup, wakeup_rails, headroom, powerup,
bias_start, psrr and line at every crossing, on the design as committed but
for the output-impedance and load-capacitance benches, which it does not run).
Every row held at every crossing except psrr_worst, which is pending, the
stretch undershoot and the 35 pF rows above. The worst figures there are these:

| Figure (bench)                  | Worst        | Crossing                        |
|---------------------------------|--------------|---------------------------------|
| peak after release (load_step)  | 1.930 V      | ss, 85 C, 3.15 V                |
| undershoot (load_step)          | 183.4 mV     | ss, 85 C, 3.15 V                |
| pm_fast (loops)                 | 90.6 deg     | tt, high passives               |
| pm_boost (loops)                | 86.1 deg     | ff, -40 C, 3.45 V               |
| pm_slow (loops)                 | 64.5 deg     | tt, low passives                |
| pm_loop, codes 0, 8, 15 (loops) | 77.6 deg     | ff, 85 C, 3.45 V, high passives |
| pm_floor (floor_loop)           | 57.5 deg     | ff, 85 C, 3.45 V, high passives |
| wake-up time (wakeup)           | 3.49 us      | ff, 85 C, 3.45 V, high passives |
| wake-up time, 10 samples (wakeup) | 3.51 us    | ff, 85 C, 3.45 V, high passives |
| wake-up peak (wakeup, wakeup_rails) | 1.800 V  | ss, -40 C, low passives         |
| wake-up and restart peak, 10 samples (wakeup) | 1.806 V | every crossing |
| peak_powerup (powerup)          | 1.802 V      | tt, low passives                |
| headroom (headroom)             | 129.4 mV     | ss, -40 C, low passives         |
| psrr_1k (psrr)                  | -71.1 dB     | ss, 85 C, 3.15 V                |
| psrr_1meg (psrr)                | -27.1 dB     | ss, 85 C, 3.15 V                |
| psrr_worst (psrr, pending)      | -5.3 dB      | ss, 85 C, 3.15 V, 0 mA          |
| line_step (line)                | 2.79 mV      | ss, 85 C, 3.15 V                |

apareg30's crossings (`make crossings`, tools/crossings.py --variant apareg30,
schematic core, the same benches and crossings) hold every row except these,
which stand in signoff/pending:

| Figure (bench)                       | Worst     | Limit   | Crossing                        |
|--------------------------------------|-----------|---------|---------------------------------|
| undershoot, 0 to 30 mA (load_step)   | 211.5 mV  | 200 mV  | ss, 85 C, 3.15 V                |
| undershoot, 0 to 30 mA (load_step)   | 202.3 mV  | 200 mV  | ff, 85 C, 3.45 V, high passives |
| peak after release (load_step)       | 1.987 V   | 1.98 V  | ss, 85 C, 3.15 V                |
| peak_restart_mismatch, 10 samples (wakeup) | 1.993 V | 1.98 V | ss, -40 C, low passives  |
| psrr_1meg at 30 mA (psrr)            | -21.4 dB  | -26 dB  | ss, 85 C, 3.15 V                |
| psrr_worst (psrr)                    | -8.3 dB   | -15 dB  | ss, 85 C, 3.15 V                |

The least margins that hold there are pm_fast 76.1 deg and pm_slow 64.6 deg
(ss, -40 C, low passives), pm_boost 67.7 deg and pm_floor 70.2 deg (ff, 85 C,
3.45 V, high passives), the whole loop 86.4 deg (ss, 85 C, 3.15 V) and the
headroom 30.0 mV (ss, -40 C, low passives).

The load step at tt looks as follows (tools/plots.py, which reruns the
load_step bench at tt on the extracted core; the dashed line is 1.98 V). The
datasheet has the wake-up, the loop gains, the supply rejection and the trim
error over the samples.

![Load step at tt](doc/load_step_tt.png)
## 2. Using the project

`signoff` is a tool the project needs: it is the project's sign-off, installed
on the machine, and only its verdict SIGNOFF PASS is signed off. While any row
stands in signoff/pending the verdict is SIGNOFF OPEN. The project also needs
ngspice, Magic, netgen, KLayout and the SKY130 kit under $PDK_ROOT.

Two commands do all of the set-up and the checks on a fresh machine:

| Command      | What it does |
|--------------|--------------|
| `make`       | runs the whole regulator at typical (function, load_step, loops, quiescent, wakeup) and prints its figures |
| `make check` | makes the Python environment build/venv from requirements.txt, runs the tests (`pytest -q tests` in it), draws the core (`make layout`), then `signoff run` whole on each configuration in signoff/, then prints signoff/pending |

The datasheet's own figures come from `make datasheet` (the line, psrr,
model and noise benches at three corners, by `signoff sim` on
datasheet/apareg_datasheet.toml), `make cload` (the whole loop swept in load
capacitance, then tools/cload_range.py) and `make mismatch` (the load step and
the loop margins over 10 samples a corner), and every committed plot in doc/
from `make plots` (tools/plots.py and tools/layout_plot.py). The Makefile's
targets run the Python of build/venv, which `make venv` fills from
requirements.txt. The production trim script is
`production/apareg_trim.py VOUT_V` (datasheet, section 7).

`make gmid` writes the gm/ID tables of the 5 V devices (tt, ss_cold, ff_hot)
into build/gmid, `make layout` draws the core and `make wiring` prints its
extracted wiring capacitance. `make crossings` runs the short benches at the
crossings on both variants, apareg into build/crossings/apareg and the 30 mA
variant apareg30 into build/crossings/apareg30, each with a summary.txt of its
rows (`tools/crossings.py --variant apareg30` runs one of them).
`make typical30` runs the benches of `make` at tt on apareg30
(signoff/apareg30.toml) into build/typical30. Both typical targets take
`JOBS=2` to limit signoff sim to two jobs.
.ci/run installs what the checks use and calls `make check`.

| Folder          | Contents |
|-----------------|----------|
| spice/          | one hand-written subcircuit a block, and the top level apareg.spice |
| benches/        | ngspice benches of the rows, the trim, loop and model scripts; blocks/ holds the block benches, model/ the model's block runs |
| model/          | the Python model: loops, load step, offset and trim budget |
| production/     | the production trim script |
| datasheet/      | the configuration of the datasheet's own benches |
| layout/         | the Magic script of the drawn core and its three parts |
| signoff/        | the locked limits, the regulator's and the core's configurations, the pending list |
| crossings/      | both variants' configurations with the crossings of the ranges as corners |
| tools/          | gm/ID tables, the crossings runner, wiring sums, plots |
| tests/          | tests of the project's own measurement code; faults/ holds planted faults |
| doc/            | datasheet, design review and design failures |

There is no synthesised logic: EN and TRIM act through transistor-level gates
in apareg_logic, so the sign-off's items for RTL, its flow and a logic fault
have nothing to judge.
## 3. Design notes

Quiescent current at tt is 215.9 uA (quiescent, extracted) against the
project's 218 uA: 138.5 uA of bleed, 10.0 uA of divider, 34.9 uA in the
common-source stage (MCUR carries the same), 7.0 uA in the floor's copy of
MCUR, 7.0 uA in the gate boost, 13.2 uA in the op-amp (tail 2, folding mirror
2, its bias branch 1, second stage 8) and 5.0 uA in the bias (device currents
of the same run at tt). doc/failures.rst, section 24, gives the trade behind
this budget. The floor is a current comparison, not a voltage clamp. A one-unit copy of
MCUR, cascoded from a divider tap at 0.74 VOUT so that it sees about the Vsd of
MCUR, feeds a one-unit replica of MCS with its gate on VREF_SS. When the copy
carries more than the replica can sink, the excess flows into five diode units
(MYD) and is mirrored at 2/5 to sink current from the op-amp's first-stage
output (so the Miller capacitor stops charging) and to push current into OG
through a PMOS mirror, which needs no op-amp bias and therefore also works on a
supply ramp. The push leaves the core on its own pin, OG_PUSH, joined to OG at
the top level, so that the probe at OG breaks the floor's loops as well.

The gate boost holds two drivers on G. Four NMOS units (MDN) sink from G with
their gates on a diode (BN), four PMOS units (MUP) source into G with their
gates on a diode (BP), each about 1.1 uA at rest, biased as copies of MCUR
through OG so that they come up with MCUR on a wake-up. C_BN (0.65 pF) and
C_BP (0.13 pF, cut from 0.39 pF so that MUP follows VDD less) couple the
output into BN and BP. Below a few MHz the current
through the capacitors flows into the diodes and is copied four times into G,
above it the output moves the gates directly; either way a rise of VOUT pulls G
down and a fall pushes it up, exponentially for large steps because the units
sit in weak inversion. This local loop from VOUT to G damps both nodes (pm_fast
at tt was 58.1 deg on the schematic without it and is 92.8 deg with it on the
extracted core) and speeds G at the end of a release, where MP
enters weak inversion. The capacitors' lower plates are the pin VOUT_AC, joined
to VOUT at the top level, so that the loops bench can break the boost's loop.

The block benches in benches/blocks/ run each leaf block alone at tt with
ideal bench sources (`ngspice -b NAME_tb.sp` from that folder). Their main
figures, from the committed blocks, are these:

| Block (bench)             | Figure at tt |
|---------------------------|--------------|
| apareg_opamp (opamp_tb)   | 93.6 dB, GBW 1.28 MHz, 92.7 deg in unity gain with 0.15 pF, slew 1.42 V/us, offset 0.25 mV, 12.8 uA |
| apareg_bias (bias_tb)     | 5.0 uA, unit currents 1.06 uA (VBP) and 1.02 uA (VBN), start 43 ns after EN, starts in all three cases |
| apareg_logic (logic_tb)   | EN thresholds 1.98 V and 1.41 V (570 mV hysteresis), EN to EN_INT 2.4 ns |

Two deviations from the kit are made in simulation. The p-well junction of MP
is entered as 200 fF of MIM from VOUT to VDD, its capacitance at 1.5 V less
what Magic extracts, because the kit's pw2dn diode gives ngspice a false
operating point in this circuit with EN low (doc/failures.rst). Wire loads
between blocks outside the drawn core are plain capacitors, as estimates of
routing.

The three loops are read in turn so that no return ratio has right-half-plane
poles: the gate boost with the fast and slow loops opened for AC, the fast loop
with the slow loop open, the slow loop with both others closed
(doc/design_review.rst, section 2).

### 3.1 The 30 mA variant

apareg30 keeps the ports, the op-amp, the bias, the soft-start and the logic,
and has its own core apareg30_core and top level spice/apareg30.spice. Its
quiescent budget at tt was set before the core was sized, with the bleed
paying. In the quiescent run (tt, no load, schematic core) the bleed and
divider take 91.2 uA, MCS 87.1, the boost 6.4, the floor's copy 7.0, the
op-amp 13.2 and the bias 5.0, 210.1 uA in all (datasheet, section 12.2).
The extra drive that the step needs comes from a pull-up referenced to VOUT
and VSS rather than from more current: MNU senses VOUT against a filtered copy
of its own bias and a PMOS mirror whose diode follows VDD puts eight times its
current into G; its DC currents end in VOUT or replace part of MCUR's. A lower
bleed, more MCS current and a larger VDD-referenced boost pull-up were run
first and are recorded in doc/failures.rst (sections 27 to 29); the last one
met the undershoot but cost the supply rejection at 1 MHz (-10 dB against
-26 dB). The other block changes are MP at 1.95 mm, ten MCS units, thirteen
MCUR units, C_G of 1.57 pF behind 2.6 kOhm, a stronger boost pull-down and a
floor copy of 1.14 units, because the pull-up adds to G's pull-up in
proportion to MCUR (datasheet, section 12).

One set of benches serves both variants. signoff/apareg.toml and
signoff/apareg30.toml each put their own include (benches/variant_apareg.inc,
benches/variant_apareg30.inc) ahead of every deck; it sets the rated load and
defines the subcircuits regulator and regulator_open that the decks
instantiate, and benches/regulator.inc explains the two stand-in definitions
that let signoff find every cell of either variant.

## 4. Layout of the core

apareg_core is drawn by layout/apareg_core.tcl, which places three parts
(layout/part_pass.tcl, part_rows.tcl, part_divider.tcl) from the kit's Magic
device generators and wires them. `make layout` writes build/layout/apareg_core.gds,
which passes Magic's and the kit's KLayout DRC and netgen LVS
(`signoff run signoff/apareg_core.toml`, SIGNOFF PASS with the planted CAS-tap
fault caught). The core measures 228.0 x 100.6 um (22927 um2 by the sign-off's
area figure), much of it routing channel that a later floorplan can close.

![apareg_core layout](doc/core_layout.png)

The parts are arranged as follows.

| Part          | Arrangement |
|---------------|-------------|
| MP            | 56 fingers of 23.2 um in one row, gate contacted at the top and the gate bus outside the straps; p-well 47.3 x 26.3 um tapped to VOUT, deep n-well 49.4 x 28.3 um with its n-well ring on VDD, substrate ring on VSS |
| rows          | MCUR and MSN as six units with MSN in the middle and dummies at both ends; MCS and MYS as five with MYS in the middle; floor devices, MPD and the gate boost beside them; C_G, C_BN and C_BP over the rows, C_ff at the divider's side |
| divider       | 71 units in three rows of 27 places, every group centred on the array, dummies at the row ends; bleed beside the array, trim switches below |

The load current crosses only MP's metal3 straps: 45.1 um wide over 16.6 um on
VDD and 17.1 um wide over 48.5 um on VOUT, 1.50 mV at 10 mA from the drawn
widths and 0.047 ohm/sq (printed by `make layout`). The divider senses VOUT at
the pin on its own metal4 wire and the bleed has another, so neither carries the
load current. The extraction's wiring capacitance (`make wiring`, on the
extracted netlist) is 188 fF on G, 75 fF on FB, 621 fF on VOUT and VOUT_AC (639 fF before C_BP was cut to 0.13 pF), and
67 fF from G to VOUT. These exceed the plan's budgets of 60, 40, 300 and 50 fF,
mostly inside drawn devices: MP's own contact stripes give 55 fF from G to VOUT
and 46 fF from G to VDD, C_ff's plate edge 66 fF from FB to VOUT, and the
p-well over DNW 149 fF from VOUT to VDD. Every row above holds with them.
