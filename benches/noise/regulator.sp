* noise: the regulator at one load, code 8
* benches/noise.py adds the load, the device settings and the control block.
* The sources are ideal and noiseless, so the output density holds the
* regulator's own noise and that of the bench's 1 ohm, 10 kOhm and 1 kOhm.

.include benches/regulator.inc
.param iload = 0
.param code = 8
.include benches/harness.inc

vsup    vdd_src 0 dc {vdd}
rsup    vdd_src vdd_pin 1
een     en_src  0 vdd_pin 0 1
iload   vout    0 dc {iload}

.nodeset v(vout)=1.8 v(xdut.xtop.fb)=1.2
