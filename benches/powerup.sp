* powerup: VDD ramps in 1 us, 10 us and 1 ms with EN tied high, at 0 and 1 mA
* The 1 mA load is a 1.8 kOhm resistor, which draws nothing before VOUT rises.

.include benches/regulator.inc
.param code = 8
.param tramp = 10u
.param rload = 1e12
.include benches/harness.inc

vsup    vdd_src 0 pwl(0 0 {tramp} {vdd})
rsup    vdd_src vdd_pin 1
een     en_src  0 vdd_pin 0 1
rload   vout    0 {rload}

.control
set num_threads=1
save vout
set worst = 0

* Each ramp at 0 mA and at 1 mA. The peak and the end are read from the vector
* itself, so neither can fail silently, and a run whose output has not come
* within 2 % of 1.8 V by the end stops the bench: a regulator that never
* starts must not pass the peak row. The 1 us ramp is the hardest case: the
* op-amp meets the largest error while OG is still at VDD.
foreach tr 10u 1m 1u
  alterparam tramp = $tr
  foreach ma 0 1
    if $ma > 0
      alterparam rload = 1.8k
    else
      alterparam rload = 1e12
    end
    reset
    if $tr > 100u
      tran 100n 1.03m uic
    else
      tran 10n 40u uic
    end
    let peak = vecmax(v(vout))
    let vend = v(vout)[length(time) - 1]
    echo "vout_peak_{$tr}s_{$ma}ma_v = $&peak"
    echo "vout_end_{$tr}s_{$ma}ma_v = $&vend"
    if abs(vend - 1.8) > 0.036
      echo "powerup: output at $&vend V at the end of the {$tr}s ramp at $ma mA"
      quit 1
    end
    if peak > $worst
      set worst = "$&peak"
    end
  end
end

echo "vout_peak_v = $worst"
.endc
.end
