* line: line and load regulation, and supply steps at 1 mA and the rated load, code 8
* The wake-up is at the corner's supply and no load. The supply then moves to
* 3.15 V, steps to 3.45 V and back at 1 mA and at the rated load, and returns
* to the corner's supply at the rated load. Every plateau after the wake-up lasts 10 us and is
* read at its end.

.include benches/regulator.inc
.param code = 8
.include benches/harness.inc
.csparam rated_ma = {variant}

vsup    vdd_src 0 pwl(0 {vdd} 23u {vdd} 24u 3.15 33u 3.15 34u 3.45 43u 3.45 44u 3.15
+                     63u 3.15 64u 3.45 73u 3.45 74u 3.15 83u 3.15 84u {vdd})
rsup    vdd_src vdd_pin 1
ven     en_src  0 pwl(0 0 1u 0 1.01u {vdd})
iload   vout    0 pwl(0 0 13u 0 13.1u 1m 53u 1m 53.1u {ifull})

.control
set num_threads=1
save vout
tran 10n 93u

* A measure's result keeps about seven significant digits (1 uV at 1.8 V), so
* the output is read as its deviation from 1.8 V in mV.
let dev = (v(vout) - 1.8) * 1000

* ------------------------------------------------------------------------------
* Plateaus, each read twice 1 us apart
* ------------------------------------------------------------------------------
* Every result starts at -1e9, so a measure that fails is caught below and
* leaves no old value behind.
let d_0ma             = -1e9
let d_0ma_early       = -1e9
let d_1ma             = -1e9
let d_1ma_early       = -1e9
let d_1ma_lo          = -1e9
let d_1ma_lo_early    = -1e9
let d_1ma_hi          = -1e9
let d_1ma_hi_early    = -1e9
let d_1ma_back        = -1e9
let d_1ma_back_early  = -1e9
let d_full_lo         = -1e9
let d_full_lo_early   = -1e9
let d_full_hi         = -1e9
let d_full_hi_early   = -1e9
let d_full_back       = -1e9
let d_full_back_early = -1e9
let d_full            = -1e9
let d_full_early      = -1e9

meas tran d_0ma_early       find dev at=11.9u
meas tran d_0ma             find dev at=12.9u
meas tran d_1ma_early       find dev at=21.9u
meas tran d_1ma             find dev at=22.9u
meas tran d_1ma_lo_early    find dev at=31.9u
meas tran d_1ma_lo          find dev at=32.9u
meas tran d_1ma_hi_early    find dev at=41.9u
meas tran d_1ma_hi          find dev at=42.9u
meas tran d_1ma_back_early  find dev at=51.9u
meas tran d_1ma_back        find dev at=52.9u
meas tran d_full_lo_early   find dev at=61.9u
meas tran d_full_lo         find dev at=62.9u
meas tran d_full_hi_early   find dev at=71.9u
meas tran d_full_hi         find dev at=72.9u
meas tran d_full_back_early find dev at=81.9u
meas tran d_full_back       find dev at=82.9u
meas tran d_full_early      find dev at=91.9u
meas tran d_full            find dev at=92.9u

* ------------------------------------------------------------------------------
* Extremes after each supply edge
* ------------------------------------------------------------------------------
* These are taken from the vectors, because a max or min measure over a window
* with no samples returns 0 without failing. An empty window gives 1e9 here.
let window = (time ge 33u) * (time le 42.9u)
let up_max_1ma    = vecmax(dev * window - 1e9 * (1 - window))
let up_min_1ma    = vecmin(dev * window + 1e9 * (1 - window))
let window = (time ge 43u) * (time le 52.9u)
let down_max_1ma  = vecmax(dev * window - 1e9 * (1 - window))
let down_min_1ma  = vecmin(dev * window + 1e9 * (1 - window))
let window = (time ge 63u) * (time le 72.9u)
let up_max_full   = vecmax(dev * window - 1e9 * (1 - window))
let up_min_full   = vecmin(dev * window + 1e9 * (1 - window))
let window = (time ge 73u) * (time le 82.9u)
let down_max_full = vecmax(dev * window - 1e9 * (1 - window))
let down_min_full = vecmin(dev * window + 1e9 * (1 - window))

* ------------------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------------------
* Either check stops the run with an error before any figure is printed.
foreach name d_0ma d_0ma_early d_1ma d_1ma_early d_1ma_lo d_1ma_lo_early
+ d_1ma_hi d_1ma_hi_early d_1ma_back d_1ma_back_early d_full_lo d_full_lo_early
+ d_full_hi d_full_hi_early d_full_back d_full_back_early d_full d_full_early
+ up_max_1ma up_min_1ma down_max_1ma down_min_1ma
+ up_max_full up_min_full down_max_full down_min_full
  let value = $name
  if abs(value) > 1e8
    echo "line: measure $name failed"
    quit 1
  end
end

* settled: the two reads of every plateau within 5 uV
compose late  values d_0ma d_1ma d_1ma_lo d_1ma_hi d_1ma_back
+ d_full_lo d_full_hi d_full_back d_full
compose early values d_0ma_early d_1ma_early d_1ma_lo_early d_1ma_hi_early
+ d_1ma_back_early d_full_lo_early d_full_hi_early d_full_back_early d_full_early
let drift = abs(late - early)
if vecmax(drift) > 0.005
  echo "line: a plateau has not settled, drift in mV over 1 us (0 mA, 1 mA,"
  echo "line: 1 mA at 3.15, 3.45, 3.15 V, rated at 3.15, 3.45, 3.15 V, rated):"
  echo line: $&drift
  quit 1
end

* ------------------------------------------------------------------------------
* Regulation
* ------------------------------------------------------------------------------
let vout_0ma     = 1.8 + d_0ma / 1000
let vout_1ma     = 1.8 + d_1ma / 1000
let vout_full    = 1.8 + d_full / 1000
let vout_1ma_lo  = 1.8 + d_1ma_lo / 1000
let vout_1ma_hi  = 1.8 + d_1ma_hi / 1000
let vout_full_lo = 1.8 + d_full_lo / 1000
let vout_full_hi = 1.8 + d_full_hi / 1000
let line_1ma     = (d_1ma_hi - d_1ma_lo) / 0.3
let line_full    = (d_full_hi - d_full_lo) / 0.3
let load_reg     = (d_full - d_0ma) / rated_ma

* ------------------------------------------------------------------------------
* Supply steps
* ------------------------------------------------------------------------------
* rise and fall: the larger over both edges, each from the level before it
let rise_1ma = up_max_1ma - d_1ma_lo
if down_max_1ma - d_1ma_hi > rise_1ma
  let rise_1ma = down_max_1ma - d_1ma_hi
end
let fall_1ma = d_1ma_lo - up_min_1ma
if d_1ma_hi - down_min_1ma > fall_1ma
  let fall_1ma = d_1ma_hi - down_min_1ma
end
let rise_full = up_max_full - d_full_lo
if down_max_full - d_full_hi > rise_full
  let rise_full = down_max_full - d_full_hi
end
let fall_full = d_full_lo - up_min_full
if d_full_hi - down_min_full > fall_full
  let fall_full = d_full_hi - down_min_full
end

* settling: the last time outside 1 % of the plateau's final value, from the
* start of the edge, and 0 where the output never leaves that band
let band = 0.01 * (1800 + d_1ma_hi)
let outside = (abs(dev - d_1ma_hi) gt band) * (time ge 33u) * (time le 42.9u)
let settle_up_1ma = (vecmax(time * outside) - 33u) * 1e6

let band = 0.01 * (1800 + d_1ma_back)
let outside = (abs(dev - d_1ma_back) gt band) * (time ge 43u) * (time le 52.9u)
let settle_down_1ma = (vecmax(time * outside) - 43u) * 1e6

let band = 0.01 * (1800 + d_full_hi)
let outside = (abs(dev - d_full_hi) gt band) * (time ge 63u) * (time le 72.9u)
let settle_up_full = (vecmax(time * outside) - 63u) * 1e6

let band = 0.01 * (1800 + d_full_back)
let outside = (abs(dev - d_full_back) gt band) * (time ge 73u) * (time le 82.9u)
let settle_down_full = (vecmax(time * outside) - 73u) * 1e6

* line_step: the largest move from the level before an edge, both loads
let step_worst = rise_1ma
foreach name fall_1ma rise_full fall_full
  if $name > step_worst
    let step_worst = $name
  end
end

foreach name settle_up_1ma settle_down_1ma settle_up_full settle_down_full
  if $name < 0
    let $name = 0
  end
end

echo "vout_0ma_v = $&vout_0ma"
echo "vout_1ma_v = $&vout_1ma"
echo "vout_full_v = $&vout_full"
echo "load_reg_mv_per_ma = $&load_reg"
echo "vout_1ma_3v15_v = $&vout_1ma_lo"
echo "vout_1ma_3v45_v = $&vout_1ma_hi"
echo "vout_full_3v15_v = $&vout_full_lo"
echo "vout_full_3v45_v = $&vout_full_hi"
echo "line_1ma_mv_per_v = $&line_1ma"
echo "line_full_mv_per_v = $&line_full"
echo "supply_step_1ma_rise_mv = $&rise_1ma"
echo "supply_step_1ma_fall_mv = $&fall_1ma"
echo "supply_step_1ma_settle_up_us = $&settle_up_1ma"
echo "supply_step_1ma_settle_down_us = $&settle_down_1ma"
echo "supply_step_full_rise_mv = $&rise_full"
echo "supply_step_full_fall_mv = $&fall_full"
echo "supply_step_full_settle_up_us = $&settle_up_full"
echo "supply_step_full_settle_down_us = $&settle_down_full"
echo "line_step_mv = $&step_worst"
.endc
.end
