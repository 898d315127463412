<!-- ========================================================================
     README.md               apareg datasheet and project guide
     ======================================================================== -->

# apareg: capacitor-free 1.8 V linear regulator for SKY130

apareg is a hard macro that supplies a processor's local 1.8 V logic domain from
3.15 to 3.45 V, for loads of 0 to 10 mA and at most 10 pF, with no external
capacitor. Two loops share one pass device. The fast loop is a common-source
NMOS (MCS, gate on the divider tap FB) with a PMOS current source (MCUR)
driving the gate G of an NMOS source follower (MP, 1.3 mm, isolated p-well over
deep n-well, body on VOUT). The slow loop is a two-stage Miller op-amp that sets
the gate OG of MCUR against the soft-started reference VREF_SS. A floor on OG
limits MCUR to 1.25 times what a replica of MCS draws at VREF_SS, so the output
stays bounded through wake-up and supply ramps in any state of the op-amp. A
resistive bleed keeps about 160 uA in MP at no load for light-load stability.
EN powers the macro down and TRIM[3:0] trims the output by about 0.8 % a step.

Every block is hand-written SPICE on the kit's devices (5 V transistors,
res_high_po resistors, MIM capacitors) and runs in ngspice. The core is not drawn
yet, so every figure below is from the schematic.

## 1. Block diagram

```
 VDD ──┬──────────────────────────────────────────┬─────────────────────┐
       │                                          │ drain               │ DNW
  MCUR ┤◄─ OG ◄─ apareg_opamp ◄─ (+) FB            MP (body = VOUT)      │
       │    ▲  ▲                ◄─ (-) VREF_SS     │ source              │
       │    │  └─ LIM ◄── floor: copy of MCUR vs   │                     │
       │    └──── push ◄─ replica of MCS at VREF_SS│                     │
 G ────┴──── C_G (MIM) ── MPD (EN_B) ──────────────┴──── VOUT ─┬─ bleed 12 kOhm
       │                                                       │
  MCS ─┤◄── CS_IN ◄── FB ◄── divider 60k / 120k, C_ff, TRIM ◄──┘
 VSS ──┴───────────────────────────────────────────────────────────────────
 apareg_bias ─► VBP, VBN     apareg_softstart: VREF ─► VREF_SS     apareg_logic: EN, TRIM ─► EN_INT, EN_B, T0..T3
```

## 2. Ports

The macro has the following ports. EN and TRIM are static levels of the 3.3 V
domain.

| Port      | Direction | Range               | Function                                              |
|-----------|-----------|---------------------|-------------------------------------------------------|
| VDD       | supply    | 3.15 to 3.45 V      | input supply                                          |
| VSS       | ground    | 0 V                 | ground and substrate                                  |
| VOUT      | output    | 1.800 V, 0 to 10 mA | regulated output, at most 10 pF                       |
| VREF      | input     | 1.200 V             | reference, no DC load (tested behind 10 kOhm)         |
| EN        | input     | 0 or VDD            | high: regulating; low: power-down                     |
| TRIM[3:0] | input     | 0 or VDD            | output trim; code 8 gives 1.800 V, a higher code a higher VOUT |

The trim code shorts binary-weighted segments at the grounded end of the lower
leg, so VOUT = VREF x (1 + 21 / (50 - code)) in divider units: 1.704 V at code 0
and 1.920 V at code 15. A die is trimmed by one reading of VOUT at code 8 (27 C,
3.3 V, no load) and the code from that table (benches/trim.py, `choose_code`).

## 3. Results

The table gives each row of the specification as simulated on the schematic by
`signoff sim signoff/apareg.toml BENCH --corner CORNER` with the design as
committed. Corners: tt (3.3 V, 27 C), ss_cold (ss, 3.15 V, -40 C, high
resistors and capacitors), ff_hot (ff, 3.45 V, 85 C, low resistors and
capacitors). Loop margins are the lowest over 0, 0.1, 1 and 10 mA.

| Row (bench)                              | Limit      | tt      | ss_cold | ff_hot  |
|------------------------------------------|------------|---------|---------|---------|
| function: settled error, code 8          | ≤ 1.5 %    | 0.037   | 0.025   | 0.080   |
| undershoot, 0 to 10 mA (load_step)       | ≤ 200 mV   | 147     | 117     | 169     |
| undershoot, stretch (load_step)          | ≤ 120 mV   | 147 (missed) | 117 | 169 (missed) |
| recovery to 1 %, stretch (load_step)     | ≤ 1000 ns  | 173     | 233     | 137     |
| peak after 10 to 0 mA (load_step)        | ≤ 1.98 V   | 1.950   | 1.922   | 1.971   |
| pm_fast (loops)                          | ≥ 50 deg   | 65.5    | 65.9    | 66.9    |
| pm_slow (loops)                          | ≥ 50 deg   | 81.3    | 84.8    | 76.9    |
| headroom margin at 10 mA (headroom)      | ≥ 0 mV     | 345 (not a row) | 126 | not run |
| quiescent current (quiescent)            | ≤ 230 uA   | 220.1   | not a row | not a row |
| power-down current (powerdown)           | ≤ 2 uA     | 0.0012 (not a row) | not a row | 0.062 |
| wake-up to 2 % at 1 mA (wakeup)          | ≤ 5 us     | 2.38    | 3.65    | 1.74    |
| peak during wake-up (wakeup)             | ≤ 1.98 V   | 1.799   | 1.812   | 1.799   |
| bias start-up (bias_start)               | 1          | 1       | 1       | 1       |
| trim after production trim (trim, worst of 20 samples) | ≤ 1.5 % | 0.36 | 0.38 | 0.32 |
| untrimmed error at code 8 (trim, worst of 20) | reported | 0.98 | 0.97 | 1.01 |
| model against transistors (model)        | ≤ 20 %     | pending: no model yet | | |

The project's own rows cover findings of the design review:

| Row (bench)                                   | Limit     | tt    | ss_cold | ff_hot |
|-----------------------------------------------|-----------|-------|---------|--------|
| pm_codes_0, pm_fast at code 0, 0 mA (loops)   | ≥ 50 deg  | 64.0  | 64.4    | 65.2   |
| pm_codes_15, pm_fast at code 15, 0 mA (loops) | ≥ 50 deg  | 67.4  | 67.9    | 68.8   |
| wakeup_modes_time, 0 mA and 100 ns EN pulse (wakeup) | ≤ 5 us | 2.76 | 3.66 | 2.23 |
| wakeup_modes_peak (wakeup)                    | ≤ 1.98 V  | 1.799 | 1.813   | 1.799  |
| peak_powerup, 10 us and 1 ms VDD ramps, EN high, 0 and 1 mA (powerup) | ≤ 1.98 V | 1.868 | 1.839 | 1.880 |
| trim_codes_rising (trim_range)                | 1         | 1     | tt only | tt only |
| trim_table, deviation from the code table (trim_range) | ≤ 0.4 % | 0.12 | tt only | tt only |
| trim_vref_low / trim_vref_high, VREF ±5 % (trim_range) | ≤ 1.5 % | 0.16 / 0.03 | tt only | tt only |

Figures that are not
met, and parts not built, are listed in signoff/pending with their reasons.
The crossings of the ranges (slow and cold with low passives, fast and hot at
3.15 V, typical with high and with low passives, fast and hot with high
passives) were run outside CI by `make crossings` on the schematic. Every row
held there except peak_release at fast, 85 C, 3.45 V with high passives:
1.98006 V against 1.98 V, listed in signoff/pending.

The load step and the wake-up at tt look as follows (tools/plots.py, which
reruns the load_step and wakeup benches at tt on the schematic; the dashed line
is 1.98 V).

![Load step at tt](doc/load_step_tt.png)

![Wake-up at tt](doc/wakeup_tt.png)

## 4. Design notes

Quiescent current at tt is 220 uA: about 150 uA of bleed, 10 uA of divider,
37 uA in the common-source stage, 7 uA in the floor's copy of MCUR, 6 uA in the
op-amp and 9 uA in the bias. The floor is a current comparison, not a voltage
clamp. A one-unit copy of MCUR, cascoded from a divider tap at 0.74 VOUT so
that it sees about the Vsd of MCUR, feeds a one-unit replica of MCS with its
gate on VREF_SS. When the copy carries more than the replica can sink, the
excess sinks current from the op-amp's first-stage output (so the Miller
capacitor stops charging) and pushes current into OG through a PMOS mirror,
which needs no op-amp bias and therefore also works on a supply ramp.

The block benches in benches/blocks/ run each leaf block alone at tt with
ideal bench sources (`ngspice -b NAME_tb.sp` from that folder). Their main
figures, from the committed blocks, are these:

| Block (bench)             | Figure at tt |
|---------------------------|--------------|
| apareg_opamp (opamp_tb)   | 83.6 dB, GBW 234 kHz, 88.9 deg in unity gain with 0.15 pF, slew 1.21 V/us, 6.2 uA |
| apareg_bias (bias_tb)     | 9.0 uA, unit currents 1.06 uA (VBP) and 1.02 uA (VBN), start 48 ns after EN, starts in all three cases |
| apareg_logic (logic_tb)   | EN thresholds 1.98 V and 1.41 V (570 mV hysteresis), EN to EN_INT 2.4 ns |

Two deviations from the kit are made in simulation. The p-well junction of MP
is entered as 1 pF of MIM from VOUT to VDD, because the kit's pw2dn diode
gives ngspice wrong reverse currents here (doc/failures.rst). Wire loads
between blocks are plain capacitors, as estimates of routing.

The fast loop's return ratio at the CS_IN break peaks with a phase near
180 degrees (it is printed as fast_peak_phase_deg); doc/design_review.rst
explains why, and why the margin is read at the last falling crossing.

## 5. Using the project

`signoff` is a tool the project needs: it is the project's sign-off, installed
on the machine, and only its verdict SIGNOFF PASS is signed off. While any row
stands in signoff/pending the verdict is SIGNOFF OPEN. The project also needs
ngspice and the SKY130 kit under $PDK_ROOT.

Two commands do all of the set-up and the checks on a fresh machine:

| Command      | What it does |
|--------------|--------------|
| `make`       | runs the whole regulator at typical (function, load_step, loops, quiescent, wakeup) and prints its figures |
| `make check` | runs the tests (`python3 -m pytest -q tests`), then `signoff run` whole on each configuration in signoff/, then prints signoff/pending |

`make gmid` writes the gm/ID tables of the 5 V devices (tt, ss_cold, ff_hot)
into build/gmid, and `make crossings` runs the short benches at the crossings.
.ci/run installs what the checks use and calls `make check`.

| Folder          | Contents |
|-----------------|----------|
| spice/          | one hand-written subcircuit a block, and the top level apareg.spice |
| benches/        | ngspice benches of the rows, the trim and loop scripts; blocks/ holds the block benches |
| signoff/        | the locked limits, the configuration and the pending list |
| tools/          | gm/ID tables, the crossings runner |
| tests/          | tests of the project's own measurement code; faults/ holds planted faults |
| doc/            | design review and design failures |

There is no synthesised logic: EN and TRIM act through transistor-level gates
in apareg_logic, so the sign-off's items for RTL, its flow and a logic fault
have nothing to judge.
