cedstore steady: store voltage at a 1.6 V rail and 4 nA, 10 pF store
* ============================================================================
* steady.sp  settled store voltage from two starting profiles
* ============================================================================

.include spice/cedstore.spice

* ----------------------------------------------------------------------------
* Operating point: rail at the row's 1.6 V, test_en asserted, 4 nA load
* ----------------------------------------------------------------------------

* The limit holds the store near VLIM (9.25 V) wherever the pump is stronger,
* so that is the expected store. Runs start 0.5 V below and above it, and the
* post script averages each over whole limit cycles and compares the two.
.param vexpected = 9.25
.csparam vexpected = {vexpected}
.param vrl = {vdd}

* The first, short run holds the store at 7 V below VLIM, so the clock runs
* without a break and its period can be read. The holding resistor is then
* opened for the two settling runs.
.param vst   = 7.0
.param rhold = 1k

* largest time step of the settling runs; half of it is the step check
.param max_step = 1u
.csparam max_step = {max_step}

* a rail ramp at the harvester's pace; a 50 us ramp with test_en already
* asserted leaves the ring stalled at ff_hot
vsupply  supply  0       pwl(0 0 1m {vdd})
vsin     supply  feed    0
rfeed    feed    rail    10
xcrail   rail    0       sky130_fd_pr__cap_mim_m3_1 w=223 l=223

* 10 pF store as a series pair of kit MIM
xcstore1 smid    store   sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcstore2 smid    0       sky130_fd_pr__cap_mim_m3_1 w=100 l=100
iload    store   0       4n
rholder  store   hold    {rhold}
vhold    hold    0       7.0

vref_src vref_in 0       0.5
rref     vref_in vref    1meg
vtest    test_in 0       pwl(0 0 1u {vdd})
rtest    test_in test_en 10k

xdut     rail store vref test_en run full 0      cedstore
vmid     mid     0       {vdd/2}

* the limit divider carries 0.4 pA at ss_cold, so gmin is that of the lim
* testbench
.option gmin=1e-16
.ic v(store)={vst} v(smid)={vst/2}
.include benches/pump_profile.inc

.control
set num_threads=1
save v(xdut.clk) v(mid) v(store) v(full)

* clock frequency from a short first run
tran 1u 2.5m
meas tran m_t1 when v(xdut.clk)=v(mid) rise=1 td=1.2m > /dev/null
meas tran m_t2 when v(xdut.clk)=v(mid) rise=11 td=1.2m > /dev/null
let period = (m_t2 - m_t1) / 10

* Three slowest ladder constants, then the average over the last third.
* The run is at least 400 periods long, because the store limit's trip
* still creeps for several milliseconds after a start 0.5 V away, and with
* 13 stages three ladder constants are only 203 periods.
let tend = 3 * 0.4 * pump_stages * pump_stages * period
if tend < 400 * period
  let tend = 400 * period
end
let tavg = tend * 2 / 3
set tend_value = "$&tend"
let vlow = vexpected - 0.5
let vhigh = vexpected + 0.5
set vlow_value = "$&vlow"
set vhigh_value = "$&vhigh"
echo "average_from_s = $&tavg"
let level = v(mid)[0]
echo "level_v = $&level"

alterparam rhold = 1e15
alterparam vst = $vlow_value
reset
tran 1u $tend_value 0 $&max_step
wrdata steady_low.txt v(store) v(full)

alterparam vst = $vhigh_value
reset
tran 1u $tend_value 0 $&max_step
wrdata steady_high.txt v(store) v(full)
.endc
.end
