cedstore ctrl_leak: rail current of the control logic alone, clock parked
* ============================================================================
* ctrl_leak.sp  leakage of the control logic
* ============================================================================

* ----------------------------------------------------------------------------
* Rail and inputs
* ----------------------------------------------------------------------------

vrail    rail    0      {vdd}

* One clock pulse with no request clears both burst registers, then the
* clock parks low as the oscillator does. A burst released while clk is high
* then ends on the falling edge and parks with held_rise still set, the state
* after most start-up bursts. full is raised for the last window.
vclk     clk_in  0      pwl(0 0 20u 0 20.1u {vdd} 40u {vdd} 40.1u 0
+                           720u 0 720.1u {vdd} 740u {vdd} 740.1u 0)
rclk     clk_in  clk    10k
vhi      hi_in   0      pwl(0 0 700u 0 700.1u {vdd} 730u {vdd} 730.1u 0)
rrail_hi hi_in   rail_hi 10k
vfull    full_in 0      pwl(0 0 1.4m 0 1.4001m {vdd})
rfull    full_in full   10k
rtest    test_en 0      10k

xctrl    rail clk rail_hi full test_en run vss  cedstore_ctrl
crun     run     vss    20f
vground  vss     0      0

.control
set num_threads=1
save i(vrail) v(run) v(xctrl.held_rise) v(xctrl.held_fall)

* The registers' nodes move by picoamps once parked, and a coarse step
* across the clock edges has flipped them, so the whole run is at 10 ns.
tran 10n 2m 0 10n

* Each window starts 0.25 ms after its last input edge, long after the
* cells' own nodes have settled.
meas tran m_clear avg i(vrail) from=0.3m to=0.6m > /dev/null
meas tran m_held  avg i(vrail) from=1.0m to=1.3m > /dev/null
meas tran m_full  avg i(vrail) from=1.7m to=2.0m > /dev/null
meas tran m_run   max v(run)   from=0.3m to=0.6m > /dev/null
meas tran m_rise  avg v(xctrl.held_rise) from=1.0m to=1.3m > /dev/null
meas tran m_fall  avg v(xctrl.held_fall) from=1.0m to=1.3m > /dev/null
let ileak_clear_pa = -1e12 * m_clear
let ileak_held_pa  = -1e12 * m_held
let ileak_full_pa  = -1e12 * m_full
let ileak_idle_pa  = ileak_clear_pa
if ileak_held_pa > ileak_clear_pa
  let ileak_idle_pa = ileak_held_pa
end
let run_v = m_run
echo "ileak_clear_pa = $&ileak_clear_pa"
echo "ileak_held_pa = $&ileak_held_pa"
echo "ileak_idle_pa = $&ileak_idle_pa"
echo "ileak_full_pa = $&ileak_full_pa"
echo "run_max_v = $&run_v"
echo "held_rise_v = $&m_rise"
echo "held_fall_v = $&m_fall"
.endc
.end
