* zout: closed-loop output impedance from 10 kHz to 1 GHz at one load, code 8
* A 1 A AC current is injected into VOUT, so v(vout) reads the impedance. A
* phase above 90 degrees (a negative real part) means the loop returns energy
* at that frequency: a load step there rings rather than settles.

.include benches/regulator.inc
.param iload = 0
.param code = 8
.include benches/harness.inc

vsup    vdd_src 0 dc {vdd}
rsup    vdd_src vdd_pin 1
een     en_src  0 vdd_pin 0 1
iload   vout    0 dc {iload}
izo     0       vout dc 0 ac 1

.nodeset v(vout)=1.8 v(xdut.xtop.fb)=1.2

.control
set num_threads=1
op
* no AC from an operating point that does not regulate
let op_error = abs(v(xdut.xtop.fb) - v(xdut.xtop.xreg.vref_ss))
if op_error gt 0.02
  echo "zout: operating point does not regulate, FB off VREF_SS by $&op_error V"
  quit 1
end

ac dec 40 10k 1g

let zmag = mag(v(vout))
let zphase = 180 / pi * cph(v(vout))
let hertz = real(frequency)

* Every result starts at 1e9, so a measure that fails is caught below.
let zout_100k = 1e9
let zout_1meg = 1e9
let zout_10meg = 1e9
meas ac zout_100k  find zmag at=100k
meas ac zout_1meg  find zmag at=1meg
meas ac zout_10meg find zmag at=10meg
foreach name zout_100k zout_1meg zout_10meg
  let value = $name
  if abs(value) > 1e8
    echo "zout: measure $name failed"
    quit 1
  end
end

* peak and the band of negative real part, from the vectors
let zout_peak = vecmax(zmag)
let peak_hz = vecmax(hertz * (zmag ge zout_peak))
let negative = abs(zphase) gt 90
let negative_any = vecmax(negative)
let negative_low_hz = vecmin(hertz * negative + 1e12 * (1 - negative))
let negative_high_hz = vecmax(hertz * negative)

echo "zout_100k_ohm = $&zout_100k"
echo "zout_1meg_ohm = $&zout_1meg"
echo "zout_10meg_ohm = $&zout_10meg"
echo "zout_peak_ohm = $&zout_peak"
echo "zout_peak_hz = $&peak_hz"
echo "zout_negative_any = $&negative_any"
if negative_any gt 0
  echo "zout_negative_low_hz = $&negative_low_hz"
  echo "zout_negative_high_hz = $&negative_high_hz"
end

wrdata zout_mag.txt zmag
wrdata zout_phase.txt zphase
.endc
.end
