* ============================================================================
* cedstore_core.spice  phase drivers and pump, the drawn core
* ============================================================================

.subckt cedstore_core rail clk en store vss

xdrv   rail clk en p1 p2 vss       cedstore_drv
xpump  rail p1 p2 store vss        cedstore_pump
xdecap rail vss                    cedstore_decap

.ends cedstore_core
