cedstore startup: from empty on the harvester rail, test_en low
* ============================================================================
* startup.sp  first bursts from an empty store and rail
* ============================================================================

.include spice/cedstore.spice

* ----------------------------------------------------------------------------
* Harvester model: 300 nA Norton source, 20 MOhm, 1.9 V limiter, 100 pF rail
* ----------------------------------------------------------------------------

iharvest 0      rail   300n
rshunt   rail   0      20meg
xcrail   rail   0      sky130_fd_pr__cap_mim_m3_1 w=223 l=223

* limiter as an exponential sink, 1 uA at 1.9 V and 5 mV a factor of e; a
* sharp diode model would carry its saturation current's temperature law
blimit   rail   0      i = 1u * exp(min(v(rail) - 1.9, 0.2) / 5m)

* ----------------------------------------------------------------------------
* Reference, test pin and store
* ----------------------------------------------------------------------------

vref_src vref_in 0       0.5
rref     vref_in vref    1meg
vtest    test_in 0       0
rtest    test_in test_en 10k

* 100 pF store as a series pair of kit MIM, mid node at half the store
xcstore1 smid    store   sky130_fd_pr__cap_mim_m3_1 w=316 l=316
xcstore2 smid    0       sky130_fd_pr__cap_mim_m3_1 w=316 l=316

* 4 nA load that fades out near an empty store
bload    store   0       i = 4n * (1 - exp(-max(v(store), 0) / 50m))

xdut     rail store vref test_en run full 0      cedstore

vmid     mid     0       {vdd/2}

.ic v(rail)=0 v(store)=0 v(smid)=0

* Largest time step. At 500 ns and 250 ns a step could set both registers
* of the control logic with no request, which 100 ns did not do at any
* corner (design notes, burst end on the clock).
.param max_step = 100n
.csparam max_step = {max_step}

* End of the run. The third burst ends by 6.8 ms at every corner, so 9 ms
* leaves at least four bursts; the datasheet's plot runs 12 ms.
.param t_stop = 9m
.csparam t_stop = {t_stop}

* the limit and detector dividers carry picoamps, far below the default gmin
.option gmin=1e-15

.control
set num_threads=1
save v(rail) v(run) v(store) v(xdut.xcore.p1) v(xdut.xcore.p2) v(mid)
tran 1u $&t_stop 0 $&max_step uic
let level = v(mid)[0]
echo "level_v = $&level"
wrdata startup.txt v(rail) v(run) v(xdut.xcore.p1) v(xdut.xcore.p2) v(store)
.endc
.end
