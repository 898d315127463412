* direct_top: the split 30 mA top level instantiated past the wrappers
.include benches/regulator.inc
.param iload=0 code=8 cload=10p

xdut    vdd_pin 0 vout vref en trim0 trim1 trim2 trim3
+ fb cs_in og_amp og_cs vout cs_in  apareg30_open
.include benches/harness_open.inc

.control
set num_threads=1
op
.endc
.end
