* ============================================================================
* cedstore_ctrl.spice  pump enable logic of kit standard cells
* ============================================================================

* run = !full & (rail_hi | test_en), as two NOR gates on the rail. The
* minimum-size nor2_1 keeps leakage at picoamps, and no gate here switches
* faster than the comparators, so drive strength is irrelevant.
.subckt cedstore_ctrl rail rail_hi full test_en run vss

* request from the detector or the test pin
xwake  rail_hi test_en vss vss rail rail wake_n sky130_fd_sc_hd__nor2_1

* the store limit wins in every mode
xgate  full    wake_n  vss vss rail rail run    sky130_fd_sc_hd__nor2_1

* Pull-down of the test pin. An open pin would float near mid-rail and hold
* the NOR input in crowbar current, so a zero-VGS native device sinks about
* 0.5 nA at tt from the pin, and nothing from the rail.
xtpd   test_en vss     vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cedstore_ctrl
