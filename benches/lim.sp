cedstore_lim store limit, trip history and divider current
* ============================================================================
* lim.sp  store limit, trip history and divider current
* ============================================================================

.include spice/cedstore_lim.spice

* The stack carries picoamps, so the default gmin of 1 pA/V across every
* junction would hide the well leakage of the divider. It is lowered here to
* 1e-18 S, because at ss_cold the stack carries 0.4 pA and 1e-16 S at each
* node still moved VLIM there by 180 mV.
.option gmin=1e-18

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

* Each run starts from its operating point at vstart, moves to vmid in 1 ms and
* ramps at rate to vstop. The divider current run holds the store at 10 V.
.param vstart=8.95 vmid=8.95 vstop=9.9 rate=2.5
vstore storesrc 0 pwl(0 {vstart} 1m {vmid} {1m+abs(vstop-vmid)/rate} {vstop})
rstore storesrc store 100k

* ----------------------------------------------------------------------------
* Limit comparator and its load
* ----------------------------------------------------------------------------

xlim   rail store vref full 0 cedstore_lim
* the logic's input inverter of full
xload  full 0 0 rail rail notfull sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(store) v(full) i(vstore)

* ----------------------------------------------------------------------------
* Limit ramps
* ----------------------------------------------------------------------------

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

* ----------------------------------------------------------------------------
* History runs
* ----------------------------------------------------------------------------

* All at 25 V/s about the slow-ramp trip. Each pair compares a store that
* started 0.5 V away with one that started 0.1 V away, crossing in the same
* direction, and full must start on the expected side. The runs are kept
* outside if blocks, because ngspice expands $& in a block before the block
* runs. Each level is taken from a variable, because a vector is lost with
* its plot, and alterparam sets one parameter a call.
let center = $trip_slow
if center < 0
  let center = 9.25
end
set center = "$&center"

* from 0.5 V below
let vfrom = $center - 0.5
let vto = $center - 0.25
let vend = $center + 0.25
alterparam vstart=$&vfrom
alterparam vmid=$&vto
alterparam vstop=$&vend
alterparam rate=25
reset
tran 20u 22m
let below = -1
let level = 1
meas tran level find v(full) at=0.5m > /dev/null
if level < 0.7
  meas tran below find v(store) when v(full)=0.7 rise=1 > /dev/null
end
set trip_below = "$&below"

* from 0.5 V above
let vfrom = $center + 0.5
let vto = $center + 0.25
let vend = $center - 0.35
alterparam vstart=$&vfrom
alterparam vmid=$&vto
alterparam vstop=$&vend
reset
tran 20u 26m
let above = -1
let level = 0
meas tran level find v(full) at=0.5m > /dev/null
if level > 0.7
  meas tran above find v(store) when v(full)=0.7 fall=1 > /dev/null
end
set trip_above = "$&above"

* rising from 0.1 V below
let vfrom = $center - 0.1
let vend = $center + 0.25
alterparam vstart=$&vfrom
alterparam vmid=$&vfrom
alterparam vstop=$&vend
reset
tran 20u 16m
let rise_ref = -1
let level = 1
meas tran level find v(full) at=0.5m > /dev/null
if level < 0.7
  meas tran rise_ref find v(store) when v(full)=0.7 rise=1 > /dev/null
end
set trip_rise_ref = "$&rise_ref"

* falling from 0.1 V above
let vfrom = $center + 0.1
let vend = $center - 0.35
alterparam vstart=$&vfrom
alterparam vmid=$&vfrom
alterparam vstop=$&vend
reset
tran 20u 20m
let fall_ref = -1
let level = 0
meas tran level find v(full) at=0.5m > /dev/null
if level > 0.7
  meas tran fall_ref find v(store) when v(full)=0.7 fall=1 > /dev/null
end
set trip_fall_ref = "$&fall_ref"

* ----------------------------------------------------------------------------
* Charge from empty
* ----------------------------------------------------------------------------

* The store rises from 0 V to 0.25 V past the slow-ramp trip in about 0.2 s,
* as the pump fills an empty 100 pF store, and goes on at that rate to 1 V
* past it, so that a late trip is still found. Each well junction takes its
* charge from 0 V, about a quarter more than its capacitance at the trip
* would give, and the picoamp stack cannot make up the difference in time.
let rate_empty = ($center + 0.25)/0.2
let vend = $center + 1
let tend = 1.5e-3 + vend/rate_empty
alterparam vstart=0
alterparam vmid=0
alterparam vstop=$&vend
alterparam rate=$&rate_empty
reset
tran 200u $&tend
let empty = -1
meas tran empty find v(store) when v(full)=0.7 rise=1 > /dev/null
set trip_empty = "$&empty"

* ----------------------------------------------------------------------------
* Divider current
* ----------------------------------------------------------------------------

alterparam vstart=10
alterparam vmid=10
alterparam vstop=10.001
alterparam rate=1
reset
tran 200u 20m
let istore = 1
meas tran istore avg i(vstore) from=10m to=20m > /dev/null

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let slow = $trip_slow
let fast = $trip_fast
if slow > 0 and fast > 0 and abs(fast - slow) < 0.05
  let vlim = slow
  print vlim
else
  echo "lim ramps disagree or a trip was missed"
  echo "slow ramp trip $&slow V, fast ramp trip $&fast V"
end

* shift of each trip after a 0.5 V move, and their spread
if slow > 0
  let below = $trip_below
  let above = $trip_above
  let rise_ref = $trip_rise_ref
  let fall_ref = $trip_fall_ref
  if below > 0 and above > 0 and rise_ref > 0 and fall_ref > 0
    let shift_below = below - rise_ref
    let shift_above = above - fall_ref
    let history_mv = 1000*max(abs(shift_below - shift_above), max(abs(shift_below), abs(shift_above)))
    echo "lim trips rising $&below V from below, $&rise_ref V from near"
    echo "lim trips falling $&above V from above, $&fall_ref V from near"
    print history_mv
  else
    echo "lim history trip missed"
  end
end

* first trip after a charge from empty, and against the slow ramp
let empty = $trip_empty
if empty > 0
  let vlim_empty = empty
  print vlim_empty
  if slow > 0
    let empty_mv = 1000*(empty - slow)
    print empty_mv
  end
else
  echo "lim trip from empty missed"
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
