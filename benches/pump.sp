cedstore pump alone, store held and floating

* ============================================================================
* pump.sp  Dickson pump output voltage and resistance
* ============================================================================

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

* store hold and ladder profile
.param vhold  = 7
.param rhold  = 1k
.param vstart = 7
.param vd     = 0.8
.param alpha  = 0.97
.param base   = {vrail-vd}
.param step   = {(vstart+2*vd-alpha*vrail-vrail)/17}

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

.ic v(store)={vstart} v(pout)={vstart} v(smid)={vstart/2}
.ic v(xpump.s1)={base}             v(xpump.w1)={vrail}
.ic v(xpump.s2)={base+1*step}      v(xpump.w2)={base+1*step}
.ic v(xpump.s3)={base+2*step}      v(xpump.w3)={base+2*step}
.ic v(xpump.s4)={base+3*step}      v(xpump.w4)={base+3*step}
.ic v(xpump.s5)={base+4*step}      v(xpump.w5)={base+4*step}
.ic v(xpump.s6)={base+5*step}      v(xpump.w6)={base+5*step}
.ic v(xpump.s7)={base+6*step}      v(xpump.w7)={base+6*step}
.ic v(xpump.s8)={base+7*step}      v(xpump.w8)={base+7*step}
.ic v(xpump.s9)={base+8*step}      v(xpump.w9)={base+8*step}           v(xpump.m9)={(base+8*step)/2}
.ic v(xpump.s10)={base+9*step}     v(xpump.w10)={base+9*step}          v(xpump.m10)={(base+9*step)/2}
.ic v(xpump.s11)={base+10*step}    v(xpump.w11)={base+10*step}         v(xpump.m11)={(base+10*step)/2}
.ic v(xpump.s12)={base+11*step}    v(xpump.w12)={base+11*step}         v(xpump.m12)={(base+11*step)/2}
.ic v(xpump.s13)={base+12*step}    v(xpump.w13)={base+12*step}         v(xpump.m13)={(base+12*step)/2}
.ic v(xpump.s14)={base+13*step}    v(xpump.w14)={base+13*step}         v(xpump.m14)={(base+13*step)/2}
.ic v(xpump.s15)={base+14*step}    v(xpump.w15)={base+14*step}         v(xpump.m15)={(base+14*step)/2}
.ic v(xpump.s16)={base+15*step}    v(xpump.w16)={base+15*step}         v(xpump.m16)={(base+15*step)/2}
.ic v(xpump.s17)={base+16*step}    v(xpump.w17)={base+16*step}         v(xpump.m17)={(base+16*step)/2}
.ic v(xpump.s18)={base+17*step}    v(xpump.w18)={base+17*step}         v(xpump.m18)={(base+17*step)/2}
.ic v(xpump.w19)={vstart}

* ----------------------------------------------------------------------------
* Run lengths in clock periods
* ----------------------------------------------------------------------------

* A held store settles in 5 N^2/pi^2 periods (164), a floating one in three
* of the ladder's slowest constants, 3 x 0.4 N^2 periods (389).
.param nheld  = 180
.param nfloat = 400
.param nwin   = 10
.csparam theld  = {nheld*period}
.csparam tfloat = {nfloat*period}
.csparam twin   = {nwin*period}
.csparam iref   = {iload}

.option method=gear reltol=1e-3 abstol=1e-14 vntol=1e-6

.control
set num_threads=1
save v(store) i(vsense)
set ok = 1

* store held at 7 V
set tend = "$&theld"
let tfrom = theld - twin
set tbeg = "$&tfrom"
tran 0.5u $tend
if time[length(time)-1] < theld*0.999999
  set ok = 0
end
meas tran ilow avg i(vsense) from=$tbeg to=$tend > /dev/null
set i7 = "$&ilow"

* store held at 9 V
alterparam vhold=9
alterparam vstart=9
reset
tran 0.5u $tend
if time[length(time)-1] < theld*0.999999
  set ok = 0
end
meas tran ihigh avg i(vsense) from=$tbeg to=$tend > /dev/null
set i9 = "$&ihigh"

* rough line for the floating start only; the post script gives the figures
if $i7 <= $i9
  set ok = 0
end
let rout = 2/($i7 - $i9)
let voc = 7 + $i7*rout
let vpred = voc - iref*rout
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
  set ok = 0
end
meas tran vfinal avg v(store) from=$tbeg to=$tend > /dev/null
let vstart_used = v(store)[0]
echo "floating store started at $&vstart_used V"

if $ok = 1
  let iout_7v_na = $i7*1e9
  let iout_9v_na = $i9*1e9
  echo "vstore = $&vfinal"
  echo "iout_7v_na = $&iout_7v_na"
  echo "iout_9v_na = $&iout_9v_na"
else
  echo "pump: a transient ended early, no figures"
end
.endc
.end
