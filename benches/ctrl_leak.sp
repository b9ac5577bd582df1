cedstore ctrl_leak: rail current of the control logic alone, clock parked
* ============================================================================
* ctrl_leak.sp  leakage of the control logic
* ============================================================================

* ----------------------------------------------------------------------------
* Rail and inputs
* ----------------------------------------------------------------------------

vrail    rail    0      {vdd}

* One clock pulse clears both burst registers, then the clock parks low as
* the oscillator does. full is raised for the second window.
vclk     clk_in  0      pwl(0 0 20u 0 20.1u {vdd} 40u {vdd} 40.1u 0)
rclk     clk_in  clk    10k
vfull    full_in 0      pwl(0 0 1m 0 1.0001m {vdd})
rfull    full_in full   10k
rrail_hi rail_hi 0      10k
rtest    test_en 0      10k

xctrl    rail clk rail_hi full test_en run vss  cedstore_ctrl
crun     run     vss    20f
vground  vss     0      0

.control
set num_threads=1
save i(vrail) v(run)
tran 1u 2m 0 1u

* Each window starts 0.5 ms after its last input edge, long after the
* cells' own nodes have settled.
meas tran m_idle avg i(vrail) from=0.5m to=1m > /dev/null
meas tran m_full avg i(vrail) from=1.5m to=2m > /dev/null
meas tran m_run  max v(run)   from=0.5m to=2m > /dev/null
let ileak_idle_pa = -1e12 * m_idle
let ileak_full_pa = -1e12 * m_full
let run_v = m_run
echo "ileak_idle_pa = $&ileak_idle_pa"
echo "ileak_full_pa = $&ileak_full_pa"
echo "run_max_v = $&run_v"
.endc
.end
