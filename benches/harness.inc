* ==============================================================================
* harness.inc               bench sources around the regulator
* ==============================================================================
* The deck defines vdd_pin (the supply after its series resistance), en_src
* and code, then includes this file.

* ------------------------------------------------------------------------------
* Regulator
* ------------------------------------------------------------------------------
xdut    vdd_pin 0 vout vref en trim0 trim1 trim2 trim3  regulator
cload   vout    0 10p

* ------------------------------------------------------------------------------
* Pins through their source impedances
* ------------------------------------------------------------------------------
vref    vref_src 0 1.2
rref    vref_src vref 10k
ren     en_src   en   1k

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
