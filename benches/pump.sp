cedstore pump alone, store held and floating

* ============================================================================
* pump.sp  Dickson pump output voltage and resistance
* ============================================================================

* the pump is drawn inside the core, so its schematic comes from here
.include spice/cedstore_pump.spice

* The rail is 1.6 V at every corner, so the corner is told by its vdd. The
* slow corner runs at the least frequency of the oscillator's design range
* and the fast one at the greatest.
.param vrail  = 1.6
.param freq   = {vdd < 1.5 ? 12k : vdd > 1.7 ? 40k : 20k}
.param period = {1/freq}
.param gap    = 1.5u
.param edge   = 150n
.param rdrive = 500
.param iload  = 4n

* store hold
.param vhold  = 7
.param rhold  = 1k
.param vstart = 7

* ----------------------------------------------------------------------------
* Supplies and phases
* ----------------------------------------------------------------------------

vrail  rail 0 {vrail}
vp1    p1s  0 pulse(0 {vrail} {gap} {edge} {edge} {period/2-gap-2*edge} {period})
vp2    p2s  0 pulse(0 {vrail} {period/2+gap} {edge} {edge} {period/2-gap-2*edge} {period})
rp1    p1s  p1 {rdrive}
rp2    p2s  p2 {rdrive}

* ----------------------------------------------------------------------------
* Pump, store and load
* ----------------------------------------------------------------------------

xpump  rail p1 p2 pout 0 cedstore_pump
vsense pout store 0

* 10 pF store, 20 pF halves in series
xcs1   smid store sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcs2   smid 0     sky130_fd_pr__cap_mim_m3_1 w=100 l=100
iload  store 0 {iload}

* held runs pull the store to vhold, floating runs leave it on the load
vhold  hold 0 {vhold}
rhold  hold store {rhold}

* ----------------------------------------------------------------------------
* Initial profile, both phases low
* ----------------------------------------------------------------------------

.param vrl = {vrail}
.param vst = {vstart}
.ic v(store)={vstart} v(pout)={vstart} v(smid)={vstart/2}
.include benches/pump_profile_alone.inc

* ----------------------------------------------------------------------------
* Run lengths in clock periods
* ----------------------------------------------------------------------------

* A held store settles in 5 N^2/pi^2 periods, a floating one in three of
* the ladder's slowest constants, 3 x 0.4 N^2 periods. Both round up.
.param nwin   = 10
.csparam period = {period}
.csparam twin   = {nwin*period}
.csparam iref   = {iload}

.option method=gear reltol=1e-3 abstol=1e-14 vntol=1e-6

.control
set num_threads=1
save v(store) i(vsense)
set ok = 1
let theld = (ceil(5 * pump_stages^2 / 9.8696) + 15) * period
let tfloat = (ceil(1.2 * pump_stages^2) + 10) * period

* Every measure starts from an impossible value, so one that fails leaves a
* value that the checks below refuse instead of a stale one.

* store held at 7 V
set tend = "$&theld"
let tfrom = theld - twin
set tbeg = "$&tfrom"
tran 0.5u $tend
if time[length(time)-1] < theld*0.999999
  echo "pump: the 7 V run ended early"
  set ok = 0
end
let ilow = 1e30
meas tran ilow avg i(vsense) from=$tbeg to=$tend > /dev/null
if ilow > 1e29
  echo "pump: the current at 7 V was not measured"
  set ok = 0
end
set i7 = "$&ilow"

* store held at 9 V
alterparam vhold=9
alterparam vstart=9
reset
tran 0.5u $tend
if time[length(time)-1] < theld*0.999999
  echo "pump: the 9 V run ended early"
  set ok = 0
end
let ihigh = 1e30
meas tran ihigh avg i(vsense) from=$tbeg to=$tend > /dev/null
if ihigh > 1e29
  echo "pump: the current at 9 V was not measured"
  set ok = 0
end
set i9 = "$&ihigh"

* rough line for the floating start only; the post script gives the figures
let vpred = 3
if $i7 > $i9
  let rout = 2/($i7 - $i9)
  let voc = 7 + $i7*rout
  let vpred = voc - iref*rout
else
  echo "pump: no more current at 7 V than at 9 V"
end
if vpred < 3
  let vpred = 3
end
if vpred > 16
  let vpred = 16
end
set vfloat = "$&vpred"

* floating store on the load, which has no limit here and can settle above
* the ratings
alterparam vhold=$vfloat
alterparam vstart=$vfloat
alterparam rhold=1e13
reset
set tend = "$&tfloat"
let tfrom = tfloat - twin
set tbeg = "$&tfrom"
tran 0.5u $tend
if time[length(time)-1] < tfloat*0.999999
  echo "pump: the floating run ended early"
  set ok = 0
end
let vfinal = 1e30
meas tran vfinal avg v(store) from=$tbeg to=$tend > /dev/null
if vfinal > 1e29
  echo "pump: the floating store was not measured"
  set ok = 0
end
let vstart_used = v(store)[0]
echo "floating store started at $&vstart_used V"

if $ok = 1
  let iout_7v_na = $i7*1e9
  let iout_9v_na = $i9*1e9
  echo "vstore = $&vfinal"
  echo "iout_7v_na = $&iout_7v_na"
  echo "iout_9v_na = $&iout_9v_na"
else
  echo "pump: no figures"
end
.endc
.end
