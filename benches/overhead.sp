cedstore overhead: rail current of clock, unloaded drivers, comparators and logic
* ============================================================================
* overhead.sp  rail current with the pump left off
* ============================================================================

.include spice/cedstore_det.spice
.include spice/cedstore_lim.spice

* The drivers are drawn inside the core with the pump, so their schematic
* comes from here. Extraction supplies their inner wiring, which is left out
* here (about 10 fF, under 0.4 nA at 20 kHz). The phase lines carry their
* estimated route to the edge of the driver block.
.include spice/cedstore_drv.spice
.include spice/cedstore_decap.spice

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------

* The rail ramps in 1 ms, as the harvester lifts it, because some nodes of
* the blocks rest elsewhere after a ramp than at an operating point, and
* test_en starts the clock afterwards. The current is sensed between the
* rail capacitor and the blocks, because the time-step error of a 100 pF
* capacitor swamps nanoamps.
vsupply  supply  0      pwl(0 0 1m {vdd})
rfeed    supply  bulk   1k
xcrail   bulk    0      sky130_fd_pr__cap_mim_m3_1 w=223 l=223
vsense   bulk    rail   0

vref_src vref_in 0      0.5
rref     vref_in vref   1meg

vstore   store_in 0     7.0
rstore   store_in store 1k

* test_en from a rail-powered driver with a finite edge. With test_open = 1
* the pin is left open, and its leakage is modelled as 100 GOhm to mid-rail,
* where a floating gate input draws the most crowbar current.
.param test_open = 0
.csparam test_open = {test_open}
vtest    test_in 0      pwl(0 0 1.2m 0 1.21m {vdd})
rtest    test_in test_en {test_open ? 1e15 : 10k}
rleak    test_en mid    {test_open ? 100g : 1e15}

* ----------------------------------------------------------------------------
* Blocks, with the drivers unloaded but for their own wire loads
* ----------------------------------------------------------------------------

xbias    rail nbias vss                      cedstore_bias
xosc     rail run nbias clk vss              cedstore_osc
xdrv     rail clk run p1 p2 vss              cedstore_drv
cwp1     p1   vss 20f
cwp2     p2   vss 20f
xdecap   rail vss                            cedstore_decap
xdet     rail vref rail_hi vss               cedstore_det
xlim     rail store vref full vss            cedstore_lim
xctrl    rail clk rail_hi full test_en run vss  cedstore_ctrl

* the test pin's pull-down of the top cell
xtpd     test_en vss vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vground  vss 0 0
vmid     mid 0 {vdd/2}

* the limit and detector dividers carry picoamps, far below the default gmin
.option gmin=1e-15

.control
set num_threads=1
save v(clk) v(mid) v(test_en) i(vsense)

* A 1 us step missed most of the drivers' edge charge (2.8 nA of their
* 10.6 nA), so the step is held at 100 ns, which reads within 2 % of 50 ns.
tran 1u 4.5m 0 100n

* twenty whole clock periods from 0.8 ms after test_en
let m_tstart = -1
let m_tstop = -1
meas tran m_tstart when v(clk)=v(mid) rise=1 td=2m > /dev/null
meas tran m_tstop  when v(clk)=v(mid) rise=21 td=2m > /dev/null
if m_tstop > m_tstart
  meas tran m_iavg avg i(vsense) from=m_tstart to=m_tstop > /dev/null
  let irail = 1e9 * m_iavg
  let freq = 20 / (m_tstop - m_tstart) / 1e3
  echo "irail_na = $&irail"
  echo "freq_khz = $&freq"
else
  echo "overhead: the clock did not run, no figure"
end

* open test pin: the whole last millisecond, whatever the clock does
if time[length(time)-1] > 4.4999e-3
  meas tran m_iopen avg i(vsense) from=3.5m to=4.5m > /dev/null
  meas tran m_vopen avg v(test_en) from=3.5m to=4.5m > /dev/null
  if test_open > 0
    let irail_open = 1e9 * m_iopen
    echo "irail_open_na = $&irail_open"
    echo "test_en_open_v = $&m_vopen"
  end
else
  echo "overhead: transient ended early, no figures"
end
.endc
.end
