cedstore_det thresholds on slow and fast rail ramps
* ============================================================================
* det.sp  rail detector thresholds and delay
* ============================================================================

.include spice/cedstore_det.spice

* Default gmin across the kit junctions is comparable with the divider current
* and skews the taps, so it is lowered here.
.option gmin=1e-15

* ----------------------------------------------------------------------------
* Rail ramp
* ----------------------------------------------------------------------------

* Slow sections run at 20 mV/ms from 50 mV outside each threshold window and
* the rail moves fast only between them. The fast section rises at 2 V/ms
* through VH, as the harvester lifts the bare 100 pF rail, and falls at
* 10 V/ms through VL to 1.2 V, faster than a burst (about 8 V/ms). The
* next two sections set rail_hi above VH, settle 1 ms at 1.76 V and step the
* rail in 100 ns to 1.45 V and then to 1.40 V, as a phase edge of the pump
* drivers does. After them the rail rises at 20 mV/ms through VH to 1.85 V,
* sags to 1.73 V as under a burst, steps in 100 ns to 1.30 V, holds 40 us and
* recovers at 3 V/ms, as from the harvester, to 1.61 V, where rail_hi must
* stay low.
vrail  supply 0 pwl(
+  0       1.40
+  1m      1.40
+  1.5m    1.65
+  11.5m   1.85
+  12m     1.60
+  22m     1.40
+  22.5m   1.40
+  22.55m  1.55
+  22.725m 1.90
+  23.5m   1.90
+  23.57m  1.20
+  24m     1.20
+  24.5m   1.90
+  25m     1.90
+  25.2m   1.76
+  26.2m   1.76
+  26.2001m 1.45
+  26.5m   1.45
+  26.7m   1.90
+  27m     1.90
+  27.2m   1.76
+  28.2m   1.76
+  28.2001m 1.40
+  28.5m   1.40
+  29m     1.70
+  36.5m   1.85
+  37m     1.73
+  37.5m   1.73
+  37.5001m 1.30
+  37.54m  1.30
+  37.6433m 1.61
+  38m     1.61 )
rrail  supply rail 10k

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------

vvref  vrefsrc 0 0.5
rvref  vrefsrc vref 1meg

* ----------------------------------------------------------------------------
* Detector and its load
* ----------------------------------------------------------------------------

xdet   rail vref rail_hi 0 cedstore_det
* the logic's request gate, with test_en low and full low
xload  rail_hi 0 rail 0 0 rail rail request sky130_fd_sc_hd__o21ai_2

* ----------------------------------------------------------------------------
* Fast power-up
* ----------------------------------------------------------------------------

* A second detector on its own rail and reference, ramped from 0 to 1.6 V in
* 50 us and held there, below VH at every corner, so its rail_hi must never
* assert.
vpower powersupply 0 pwl(0 0 50u 1.6 38m 1.6)
rpower powersupply powerrail 10k
vvrefp vrefpsrc 0 0.5
rvrefp vrefpsrc vrefp 1meg
xdetp  powerrail vrefp powerhi 0 cedstore_det
xloadp powerhi 0 powerrail 0 0 powerrail powerrail powerrequest sky130_fd_sc_hd__o21ai_2

.control
set num_threads=1
save v(supply) v(rail_hi) v(powerrail) v(powerhi)

* At a 2 us step the 10 V/ms fall moves 20 mV a step, and vl_fast moved by
* up to 30 mV with small netlist changes, so the step is 1 us.
tran 1u 38m

* Edges of rail_hi are judged at 0.7 V so every corner's rail can reach it.
* The rail is read at the source side of rrail because the switching current
* of the detector dips the rail node itself by tens of mV at the edge.
let th_rise = -1
let th_fall = -1
let th_rise_fast = -1
let th_fall_fast = -1
let t_fall_fast = -1
let t_rise_fast = -1
meas tran th_rise      find v(supply) when v(rail_hi)=0.7 rise=1 td=1.5m > /dev/null
meas tran th_fall      find v(supply) when v(rail_hi)=0.7 fall=1 td=12m > /dev/null
meas tran th_rise_fast find v(supply) when v(rail_hi)=0.7 rise=1 td=22.5m > /dev/null
meas tran th_fall_fast find v(supply) when v(rail_hi)=0.7 fall=1 td=23.5m > /dev/null
meas tran t_fall_fast  when v(rail_hi)=0.7 fall=1 td=23.5m > /dev/null
meas tran t_rise_fast  when v(rail_hi)=0.7 rise=1 td=22.5m > /dev/null

let valid = 1
if th_rise < 0 or th_fall < 0 or th_rise_fast < 0 or th_fall_fast < 0 or t_fall_fast < 0
  let valid = 0
end

* delay from the rail crossing the slow-ramp VL to rail_hi falling
let t_cross = -1
if valid = 1
  meas tran t_cross when v(supply)=$&th_fall fall=1 td=23.5m > /dev/null
  if t_cross < 0
    let valid = 0
  end
end

if valid = 1
  let vh = th_rise
  let vl = th_fall
  let hyst_mv = (vh - vl)*1e3
  let delay_fall_us = (t_fall_fast - t_cross)*1e6
  print vh vl hyst_mv delay_fall_us

  * a fast threshold is printed only where rail_hi moved before the ramp ended
  if t_rise_fast < 22.725e-3
    let vh_fast = th_rise_fast
    print vh_fast
  else
    echo "rail_hi rose after the 2 V/ms ramp ended"
  end
  if t_fall_fast < 23.57e-3
    let vl_fast = th_fall_fast
    print vl_fast
  else
    echo "rail_hi fell after the 10 V/ms ramp ended"
  end
else
  echo "det measure failed"
end

* Release after each rail step, judged at half the stepped rail. rail_hi must
* be high before the step and fall before the rail rises again.
let hi_before = -1
let t_release = -1
meas tran hi_before find v(rail_hi) at=26.199m > /dev/null
meas tran t_release when v(rail_hi)=0.725 fall=1 td=26.2m > /dev/null
if hi_before > 0.88 and t_release > 26.2e-3 and t_release < 26.5e-3
  let release_us = (t_release - 26.2e-3)*1e6
  print release_us
else
  echo "no release after the step to 1.45 V"
end

let hi_before = -1
let t_release = -1
meas tran hi_before find v(rail_hi) at=28.199m > /dev/null
meas tran t_release when v(rail_hi)=0.7 fall=1 td=28.2m > /dev/null
if hi_before > 0.88 and t_release > 28.2e-3 and t_release < 28.5e-3
  let release_deep_us = (t_release - 28.2e-3)*1e6
  print release_deep_us
else
  echo "no release after the step to 1.40 V"
end

* the power-up detector must stay released once its rail has reached 1.6 V
let power_end = -1
meas tran power_end find v(powerrail) at=37.9m > /dev/null
if power_end > 1.55
  let powerup_asserts = vecmax(v(powerhi)) gt 0.8
  print powerup_asserts
else
  echo "power-up rail did not reach 1.6 V"
end

* Rebounds after the last step, counted as rising edges of rail_hi on the
* saved points while the rail stays below VH. rail_hi must be high before the
* step and fall after it. Counting on the vectors, not by meas, leaves no
* failed measure when there is no edge.
let hi_before = -1
meas tran hi_before find v(rail_hi) at=37.499m > /dev/null
let high = v(rail_hi) gt 0.73
let after = time gt 37.5e-3
let points = length(high)
let last = points - 1
let before_last = points - 2
let rises = (high[1,$&last] gt high[0,$&before_last]) * after[1,$&last]
let falls = (high[0,$&before_last] gt high[1,$&last]) * after[1,$&last]
let rise_count = floor(mean(rises)*length(rises) + 0.5)
let fall_count = floor(mean(falls)*length(falls) + 0.5)
if hi_before > 0.88 and fall_count > 0
  let rebounds = rise_count
  print rebounds
else
  echo "no release after the step to 1.30 V"
end
.endc
.end
