cedstore pump leakage with the clock stopped

* ============================================================================
* leak.sp  store leakage back through the parked pump
* ============================================================================

.include spice/cedstore_core.spice

.param vstore = 7
.param rpark  = 10k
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

.param vrl = {vdd}
.param vst = {vstore}
.include benches/pump_profile_core.inc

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
