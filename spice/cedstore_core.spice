* ============================================================================
* cedstore_core.spice  phase drivers and pump, the drawn core
* ============================================================================

.subckt cedstore_core rail clk en store vss

xdrv   rail clk en p1 p2 vss       cedstore_drv
xpump  rail p1 p2 store vss        cedstore_pump
xdecap rail vss                    cedstore_decap

* phase lines along the row of stages, up to about 1.8 mm each
cp1    p1 vss 0.2p   $ wire load
cp2    p2 vss 0.2p   $ wire load

.ends cedstore_core
