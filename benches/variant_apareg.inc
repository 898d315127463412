* ==============================================================================
* variant_apareg.inc        benches on apareg, 0 to 10 mA
* ==============================================================================
* The decks instantiate regulator and regulator_open, so one deck serves both
* variants. The configuration includes this file ahead of every deck.

.param variant = 10

.subckt regulator VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3
xtop    VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3  apareg
.ends regulator

.subckt regulator_open VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3
+ FB CS_IN OG_AMP OG_CS VOUT_AC AMP_IN
xtop    VDD VSS VOUT VREF EN TRIM0 TRIM1 TRIM2 TRIM3 FB CS_IN OG_AMP OG_CS VOUT_AC AMP_IN  apareg_open
.ends regulator_open
