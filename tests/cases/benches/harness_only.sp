* harness_only: the harness's regulator without benches/regulator.inc
.include spice/apareg.spice
.param code=8

vsup    vdd_pin 0 {vdd}
ven     en_src  0 {vdd}
.include benches/harness.inc

.control
set num_threads=1
op
.endc
.end
