cedstore overhead: rail current of clock, unloaded drivers, comparators and logic
* ============================================================================
* overhead.sp  rail current with the pump left off
* ============================================================================

.include spice/cedstore_det.spice
.include spice/cedstore_lim.spice

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------

* The rail is at its full value from the operating point, so the picoamp
* dividers and their MIM paths start settled, and test_en starts the clock
* afterwards. The current is sensed between the rail capacitor and the
* blocks, because the time-step error of a 100 pF capacitor swamps nanoamps.
vsupply  supply  0      {vdd}
rfeed    supply  bulk   1k
xcrail   bulk    0      sky130_fd_pr__cap_mim_m3_1 w=223 l=223
vsense   bulk    rail   0

vref_src vref_in 0      0.5
rref     vref_in vref   1meg

vstore   store_in 0     7.0
rstore   store_in store 1k

* test_en from a rail-powered driver with a finite edge
vtest    test_in 0      pwl(0 0 200u 0 210u {vdd})
rtest    test_in test_en 10k

* ----------------------------------------------------------------------------
* Blocks, with the drivers unloaded but for their own wire loads
* ----------------------------------------------------------------------------

xbias    rail nbias vss                      cedstore_bias
xosc     rail run nbias clk vss              cedstore_osc
xdrv     rail clk run p1 p2 vss              cedstore_drv
xdet     rail vref rail_hi vss               cedstore_det
xlim     rail store vref full vss            cedstore_lim
xctrl    rail rail_hi full test_en run vss   cedstore_ctrl
vground  vss 0 0
vmid     mid 0 {vdd/2}

* the limit and detector dividers carry picoamps, far below the default gmin
.option gmin=1e-15

.control
set num_threads=1
save v(clk) v(mid) i(vsense)
tran 1u 3.5m

* twenty whole clock periods after 1 ms of settling
meas tran m_tstart when v(clk)=v(mid) rise=1 td=1m > /dev/null
meas tran m_tstop  when v(clk)=v(mid) rise=21 td=1m > /dev/null
if m_tstop > m_tstart
  meas tran m_iavg avg i(vsense) from=m_tstart to=m_tstop > /dev/null
  let irail = 1e9 * m_iavg
  let freq = 20 / (m_tstop - m_tstart) / 1e3
  echo "irail_na = $&irail"
  echo "freq_khz = $&freq"
else
  echo "overhead: the clock did not run, no figure"
end
.endc
.end
