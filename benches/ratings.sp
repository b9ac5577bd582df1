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

* The rail ramps at the harvester's pace and test_en follows 0.2 ms later,
* so the ring starts from its parked state as it does in a burst.
vsupply  supply  0       pwl(0 0 1m {vdd})
vsin     supply  feed    0
rfeed    feed    rail    10
xcrail   rail    0       sky130_fd_pr__cap_mim_m3_1 w=223 l=223

* 100 pF store as a series pair of kit MIM
xcstore1 smid    store   sky130_fd_pr__cap_mim_m3_1 w=316 l=316
xcstore2 smid    0       sky130_fd_pr__cap_mim_m3_1 w=316 l=316
iload    store   0       4n

vref_src vref_in 0       {vref_level}
rref     vref_in vref    1meg
vtest    test_in 0       pwl(0 0 1.2m 0 1.21m {vdd})
rtest    test_in test_en 10k

xdut     rail store vref test_en run full 0      cedstore
vmid     mid     0       {vdd/2}

.ic v(store)={vst} v(smid)={vst/2}
.include benches/pump_profile.inc
.include benches/ratings_save.inc
.save v(full) v(mid) v(run)

* the limit divider carries 0.4 pA at ss_cold, so gmin is that of the lim
* testbench
.option gmin=1e-16

.control
set num_threads=1
tran 1u 10m

* ----------------------------------------------------------------------------
* Trips of the limit
* ----------------------------------------------------------------------------

* Rising edges of full are counted on the saved points, so no measure can
* fail. Extremes are read from the first trip on, since before it the pump
* nodes still carry the initial profile. Where the pump cannot reach the
* limit at the corner's rail, they are read over the second half of the run,
* and the post script accepts that only if run stayed high and the store fell
* over that half, so the pump was pumping and the store started above what
* it can hold. Otherwise the post script prints no figure unless the limit
* tripped at least twice.
let high = v(full) gt v(mid)
let points = length(high)
let last = points - 1
let before_last = points - 2
let rises = high[1,$&last] gt high[0,$&before_last]
let trips = floor(mean(rises) * length(rises) + 0.5)
let later = time[1,$&last]
let first_trip = vecmin(later * rises + 1 * (1 - rises))
let first_trip_ms = 1e3 * first_trip
echo "trips = $&trips"
echo "first_trip_ms = $&first_trip_ms"

let tend = time[$&last]
let second_half = time ge tend / 2
let run_low = (v(run) lt v(mid)) * second_half
let run_low_points = floor(mean(run_low) * points + 0.5)
let store_half = vecmax(v(store) * second_half * (time le tend / 2 + 10e-6))
let store_fall_mv = 1e3 * (store_half - v(store)[$&last])
echo "run_low_points = $&run_low_points"
echo "store_fall_mv = $&store_fall_mv"

let window = time ge first_trip
if trips < 2
  let window = second_half
end

.include benches/ratings_meas.inc
.endc
.end
