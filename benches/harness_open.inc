* ==============================================================================
* harness_open.inc          bench sources around the split regulator
* ==============================================================================
* The deck instantiates apareg_open as xdut (it chooses the net on VOUT_AC),
* defines iload, code and cload, then includes this file.

cload   vout    0 {cload}
iload   vout    0 dc {iload}

* ------------------------------------------------------------------------------
* Supply and pins through their source impedances
* ------------------------------------------------------------------------------
vsup    vdd_src 0 {vdd}
rsup    vdd_src vdd_pin 1
vref    vref_src 0 1.2
rref    vref_src vref 10k
een     en_src  0 vdd_pin 0 1
ren     en_src  en 1k

.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
etr0    trim0_src 0 vdd_pin 0 {bit0}
etr1    trim1_src 0 vdd_pin 0 {bit1}
etr2    trim2_src 0 vdd_pin 0 {bit2}
etr3    trim3_src 0 vdd_pin 0 {bit3}
rtr0    trim0_src trim0 1k
rtr1    trim1_src trim1 1k
rtr2    trim2_src trim2 1k
rtr3    trim3_src trim3 1k
