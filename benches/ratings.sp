cedstore ratings: device voltages while the limit holds a 100 pF store
* ============================================================================
* ratings.sp  peak node and capacitor voltages through the trip
* ============================================================================

.include spice/cedstore.spice

* ----------------------------------------------------------------------------
* Rail at the corner's supply, test_en asserted, store just below VLIM
* ----------------------------------------------------------------------------

.param vst = 9.0
.param vrl = {vdd}

* vref_level raises the trip for the raised-limit rows (0.5135 V puts a
* 9.25 V limit at 9.5 V, the highest the ratings allow)
.param vref_level = 0.5

vsupply  supply  0       pwl(0 0 50u {vdd})
vsin     supply  feed    0
rfeed    feed    rail    10
xcrail   rail    0       sky130_fd_pr__cap_mim_m3_1 w=223 l=223

* 100 pF store as a series pair of kit MIM
xcstore1 smid    store   sky130_fd_pr__cap_mim_m3_1 w=316 l=316
xcstore2 smid    0       sky130_fd_pr__cap_mim_m3_1 w=316 l=316
iload    store   0       4n

vref_src vref_in 0       {vref_level}
rref     vref_in vref    1meg
vtest    test_in 0       pwl(0 0 1u {vdd})
rtest    test_in test_en 10k

xdut     rail store vref test_en run full 0      cedstore
vmid     mid     0       {vdd/2}

.ic v(store)={vst} v(smid)={vst/2}
.include benches/pump_profile.inc
.include benches/ratings_save.inc
.save v(full) v(mid)

* the limit divider carries 0.4 pA at ss_cold, so gmin is that of the lim
* testbench
.option gmin=1e-16

.control
set num_threads=1
tran 1u 10m

* the tenth trip marks ten limit cycles, where the pump reaches VLIM at all
meas tran m_trip1 when v(full)=v(mid) rise=1
meas tran m_trip10 when v(full)=v(mid) rise=10

.include benches/ratings_meas.inc
.endc
.end
