cedstore_lim store limit and divider current
* ============================================================================
* lim.sp  store limit on two ramps and divider current
* ============================================================================

.include spice/cedstore_lim.spice

* The stack carries picoamps, so the default gmin of 1 pA/V across every
* junction would hide the well leakage of the divider. It is lowered here.
.option gmin=1e-16

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vrail  supply 0 {vdd}
rrail  supply rail 1k
vvref  vrefsrc 0 0.5
rvref  vrefsrc vref 1meg

* ----------------------------------------------------------------------------
* Store ramps
* ----------------------------------------------------------------------------

* Each run starts from its operating point at vstart, holds 1 ms and ramps at
* rate to vstop. The divider current run holds the store at 10 V.
.param vstart=8.95 vstop=9.9 rate=2.5
vstore storesrc 0 pwl(0 {vstart} 1m {vstart} {1m+(vstop-vstart)/rate} {vstop})
rstore storesrc store 100k

* ----------------------------------------------------------------------------
* Limit comparator and its load
* ----------------------------------------------------------------------------

xlim   rail store vref full 0 cedstore_lim
xload  full 0 0 0 rail rail runlogic sky130_fd_sc_hd__nor2_1

.control
set num_threads=1
save v(store) v(full) i(vstore)

* full judged at 0.7 V so every corner's rail reaches it
tran 200u 385m
let trip = -1
meas tran trip find v(store) when v(full)=0.7 rise=1 > /dev/null
set trip_slow = "$&trip"

alterparam rate=25
reset
tran 20u 40m
let trip = -1
meas tran trip find v(store) when v(full)=0.7 rise=1 > /dev/null
set trip_fast = "$&trip"

alterparam vstart=10 vstop=10.001 rate=1
reset
tran 200u 20m
let istore = 1
meas tran istore avg i(vstore) from=10m to=20m > /dev/null

let slow = $trip_slow
let fast = $trip_fast
if slow > 0 and fast > 0 and abs(fast - slow) < 0.05
  let vlim = slow
  print vlim
else
  echo "lim ramps disagree or a trip was missed"
  echo "slow ramp trip $&slow V, fast ramp trip $&fast V"
end

* positive is current out of the store source into the divider
if istore < 1
  let idiv_na = -istore*1e9
  print idiv_na
else
  echo "lim divider current not measured"
end
.endc
.end
