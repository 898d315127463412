* wakeup_rails: EN rising at 1 mA with the op-amp's first-stage output at each rail
* In power-down LIM, the first-stage output, is held at VDD with OG,
* so the second stage is off when EN rises. Here LIM starts at VSS instead (the
* second stage fully on, OG pulled to VDD) and at VDD, set by .ic for the
* operating point and released at t = 0. EN rises 10 ns later, before the
* power-down switch can recharge LIM. A VDD ramp with EN high (powerup) starts
* every node, OG included, at VSS.

.include benches/regulator.inc
.param code = 8
.param a_high = 0
.include benches/harness.inc

vsup    vdd_src 0 {vdd}
rsup    vdd_src vdd_pin 1
ven     en_src  0 pwl(0 0 10n 0 20n {vdd})
rload   vout    0 1.8k

.ic v(xdut.xtop.xreg.lim)={a_high * vdd}

.control
set num_threads=1
save vout xdut.xtop.xreg.lim
set worst_peak = 0
set worst_time = 0

foreach high 0 1
  alterparam a_high = $high
  reset
  tran 5n 20u
  * the start and the peak from the vectors; v_final starts at -1e9, so a
  * failed measure stops the run below
  let a0 = v(xdut.xtop.xreg.lim)[0]
  let v_peak = vecmax(v(vout) * (time le 19.9u))
  let v_final = -1e9
  meas tran v_final avg v(vout) from=19u to=19.9u
  let outside = (abs(v(vout) - v_final) gt 0.02 * v_final) * (time le 19.9u)
  let t_settle = (vecmax(time * outside) - 20n) * 1e6
  echo "start at $&a0 V: peak $&v_peak V, settled in $&t_settle us, final $&v_final V"
  if v_final lt 1.7
    echo "wakeup_rails: output did not come up from LIM at $&a0 V"
    quit 1
  end
  if v_peak gt $worst_peak
    set worst_peak = "$&v_peak"
  end
  if t_settle gt $worst_time
    set worst_time = "$&t_settle"
  end
end

echo "vout_peak_v = $worst_peak"
echo "t_settle_us = $worst_time"
.endc
.end
