* ==============================================================================
* regulator.inc             both variants' top levels and the rated load
* ==============================================================================
* variant (the rated load in mA) and the subcircuits regulator and
* regulator_open that the decks instantiate come from the configuration's own
* include, benches/variant_apareg.inc or benches/variant_apareg30.inc, which
* signoff places ahead of the deck.

.param ifull = {variant * 1m}

.include spice/apareg.spice
.include spice/apareg30.spice

* signoff finds the cells that a deck needs by following its subcircuits from
* the top, and ngspice keeps the first definition of a subcircuit. These two
* reach both variants, so that signoff sees every cell of either, and ngspice
* never builds them because the variant's own definitions come first.
.subckt regulator VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3
xtop    VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3  apareg
xtop30  VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3  apareg30
.ends regulator

.subckt regulator_open VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3
+ FB CS_IN OG_AMP OG_CS VOUT_AC AMP_IN
xtop    VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 FB CS_IN OG_AMP OG_CS VOUT_AC AMP_IN  apareg_open
xtop30  VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 FB CS_IN OG_AMP OG_CS VOUT_AC AMP_IN  apareg30_open
.ends regulator_open
