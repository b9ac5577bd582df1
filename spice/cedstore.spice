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
xctrl  rail rail_hi full test_en run vss      cedstore_ctrl

.ends cedstore
