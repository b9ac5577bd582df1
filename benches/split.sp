cedstore split: series pair halves held by their leakers against a 1 TOhm defect
* ============================================================================
* split.sp  pair splits at the resting profile, with and without a defect
* ============================================================================

* the pump is drawn inside the core, so its schematic comes from here
.include spice/cedstore_pump.spice

* The split settles through picoamp leakers onto 16 pF halves, a time
* constant of seconds, so it is taken from an operating point with every
* stage node held at its resting voltage and both phases low, where each pair
* holds the most. The store and rail are at their highest, 9.6 V and 1.9 V,
* whatever the corner.
.param vrl     = 1.9
.param vst     = 9.6
.param rtop    = 1e30
.param rbottom = 1e30

* ----------------------------------------------------------------------------
* Pump alone, phases low
* ----------------------------------------------------------------------------

vrail  rail  0 {vrl}
vp1    p1    0 0
vp2    p2    0 0
vstore store 0 {vst}
xpump  rail p1 p2 store 0 cedstore_pump
.include benches/split_hold.inc

* ----------------------------------------------------------------------------
* Store pair, with the leakers that its user adds
* ----------------------------------------------------------------------------

xcstore1 smid  store sky130_fd_pr__cap_mim_m3_1 w=316 l=316
xcstore2 smid  0     sky130_fd_pr__cap_mim_m3_1 w=316 l=316
xlstore1 smid  store store store sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=101 ps=101
xlstore2 0     smid  smid  smid  sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 ad=14.5 as=14.5 pd=101 ps=101
rtop_store    smid store {rtop}
rbottom_store smid 0     {rbottom}

* the leakers carry picoamps, so gmin stays far below them
.option gmin=1e-16

.control
set num_threads=1

* no defect
set case = none
op
.include benches/split_meas.inc

* 1 TOhm across the upper half of every pair
set case = top
alterparam rtop = 1e12
reset
op
.include benches/split_meas.inc

* 1 TOhm across the lower half of every pair
set case = bottom
alterparam rtop = 1e30
alterparam rbottom = 1e12
reset
op
.include benches/split_meas.inc
.endc
.end
