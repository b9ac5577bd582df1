cedstore pump leakage with the clock stopped

* ============================================================================
* leak.sp  store leakage back through the parked pump
* ============================================================================

.include spice/cedstore_core.spice

.param vstore = 7
.param rpark  = 10k
.param vd     = 0.75
.param alpha  = 0.97
.param base   = {vdd-vd}
.param step   = {(vstore+2*vd-alpha*vdd-vdd)/17}
.csparam mid  = {vdd/2}

* ----------------------------------------------------------------------------
* Supply, enable low and clock parked low
* ----------------------------------------------------------------------------

vrail  rail 0 {vdd}
ven    ens  0 pwl(0 0 1m 0)
ren    ens  en {rpark}
vclk   clks 0 pwl(0 0 1m 0)
rclk   clks clk {rpark}

* ----------------------------------------------------------------------------
* Core and held store
* ----------------------------------------------------------------------------

xcore  rail clk en pstore 0 cedstore_core
vstore store 0 {vstore}
vsense store pstore 0

* positive i(vsense) leaves the store into the pump

* ----------------------------------------------------------------------------
* Profile left by a run, both phases low
* ----------------------------------------------------------------------------

.ic v(xcore.xpump.s1)={base}             v(xcore.xpump.w1)={vdd}
.ic v(xcore.xpump.s2)={base+1*step}      v(xcore.xpump.w2)={base+1*step}
.ic v(xcore.xpump.s3)={base+2*step}      v(xcore.xpump.w3)={base+2*step}
.ic v(xcore.xpump.s4)={base+3*step}      v(xcore.xpump.w4)={base+3*step}
.ic v(xcore.xpump.s5)={base+4*step}      v(xcore.xpump.w5)={base+4*step}
.ic v(xcore.xpump.s6)={base+5*step}      v(xcore.xpump.w6)={base+5*step}
.ic v(xcore.xpump.s7)={base+6*step}      v(xcore.xpump.w7)={base+6*step}
.ic v(xcore.xpump.s8)={base+7*step}      v(xcore.xpump.w8)={base+7*step}
.ic v(xcore.xpump.s9)={base+8*step}      v(xcore.xpump.w9)={base+8*step}           v(xcore.xpump.m9)={(base+8*step)/2}
.ic v(xcore.xpump.s10)={base+9*step}     v(xcore.xpump.w10)={base+9*step}          v(xcore.xpump.m10)={(base+9*step)/2}
.ic v(xcore.xpump.s11)={base+10*step}    v(xcore.xpump.w11)={base+10*step}         v(xcore.xpump.m11)={(base+10*step)/2}
.ic v(xcore.xpump.s12)={base+11*step}    v(xcore.xpump.w12)={base+11*step}         v(xcore.xpump.m12)={(base+11*step)/2}
.ic v(xcore.xpump.s13)={base+12*step}    v(xcore.xpump.w13)={base+12*step}         v(xcore.xpump.m13)={(base+12*step)/2}
.ic v(xcore.xpump.s14)={base+13*step}    v(xcore.xpump.w14)={base+13*step}         v(xcore.xpump.m14)={(base+13*step)/2}
.ic v(xcore.xpump.s15)={base+14*step}    v(xcore.xpump.w15)={base+14*step}         v(xcore.xpump.m15)={(base+14*step)/2}
.ic v(xcore.xpump.s16)={base+15*step}    v(xcore.xpump.w16)={base+15*step}         v(xcore.xpump.m16)={(base+15*step)/2}
.ic v(xcore.xpump.s17)={base+16*step}    v(xcore.xpump.w17)={base+16*step}         v(xcore.xpump.m17)={(base+16*step)/2}
.ic v(xcore.xpump.s18)={base+17*step}    v(xcore.xpump.w18)={base+17*step}         v(xcore.xpump.m18)={(base+17*step)/2}
.ic v(xcore.xpump.w19)={vstore}

.option method=gear reltol=1e-4 abstol=1e-15

.control
set num_threads=1
save i(vsense) v(xcore.p1) v(xcore.p2)
tran 2u 6m 0 2u
if time[length(time)-1] < 5.999e-3
  echo "leak: transient ended early, no figures"
  quit
end
* the first millisecond lets the wells and the parked drivers settle
meas tran ileak avg i(vsense) from=1m to=6m > /dev/null

let ileak_na = ileak*1e9
echo "ileak_na = $&ileak_na"

* phase edges through mid-rail, counted by the post script
echo "level_v = $&mid"
wrdata phases.txt v(xcore.p1) v(xcore.p2)
.endc
.end
