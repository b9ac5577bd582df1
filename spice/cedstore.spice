* ============================================================================
* cedstore.spice  store charger top level
* ============================================================================

.include spice/cedstore_core.spice
.include spice/cedstore_det.spice
.include spice/cedstore_lim.spice

* The store itself is not part of this cell. The testbench builds it from
* kit MIM as a series pair, at least 100 pF.
.subckt cedstore rail store vref test_en run full vss

xbias  rail nbias vss                         cedstore_bias
xosc   rail run nbias clk vss                 cedstore_osc
xcore  rail clk run store vss                 cedstore_core
xdet   rail vref rail_hi vss                  cedstore_det
xlim   rail store vref full vss               cedstore_lim
xctrl  rail clk rail_hi full test_en run vss  cedstore_ctrl

* Pull-down of the test pin. An open pin would float near mid-rail and hold
* the logic's inputs in crowbar current, so a zero-VGS native device sinks
* about 0.5 nA at tt from the pin, and nothing from the rail.
xtpd   test_en vss vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cedstore
