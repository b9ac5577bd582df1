* ============================================================================
* cedstore_cmp.spice  subthreshold comparator with zero-VGS tail
* ============================================================================

.subckt cedstore_cmp rail inp inn out vss

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

* zero-VGS tail of two units, long L keeps each native unit near half a nanoamp
xtail1 tail   vss    vss   vss  sky130_fd_pr__nfet_05v0_nvt w=1    l=4 ad=0.29 as=0.29 pd=2.58  ps=2.58
xtail2 tail   vss    vss   vss  sky130_fd_pr__nfet_05v0_nvt w=1    l=4 ad=0.29 as=0.29 pd=2.58  ps=2.58

* Rail-step kick. A falling rail pulls the kick node below vss through the
* capacitor, and the wide low-threshold device then draws a burst of tail
* current, about 0.1 pC for a 0.3 V step whatever the corner. The native diode
* pins the node at vss between steps and leaks the burst away only slowly.
* The burst favours a low output, because the pair side that holds x at the
* bottom is starved, so a step ending a few millivolts of tap above the
* threshold can also bring the output low.
xkick  tail   vss    kick  vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xkrst  kick   kick   vss   vss  sky130_fd_pr__nfet_05v0_nvt w=1    l=4 ad=0.29 as=0.29 pd=2.58  ps=2.58
xck    kick   rail   sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* pair of two devices a side, 28 um2 for a 3-sigma offset under 5 mV, low
* threshold for tail headroom at a 0.5 V input
xinp1  x      inp    tail  vss  sky130_fd_pr__nfet_01v8_lvt w=7    l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xinp2  x      inp    tail  vss  sky130_fd_pr__nfet_01v8_lvt w=7    l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xinn1  mirror inn    tail  vss  sky130_fd_pr__nfet_01v8_lvt w=7    l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xinn2  mirror inn    tail  vss  sky130_fd_pr__nfet_01v8_lvt w=7    l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58

* mirror load, large area because its mismatch adds to the pair's
xload  mirror mirror rail  rail sky130_fd_pr__pfet_01v8     w=5    l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xout   x      mirror rail  rail sky130_fd_pr__pfet_01v8     w=5    l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------

* High threshold keeps y low while the rail is too low for the input stage.
* The small gate keeps the node x fast. The sink of one tail unit sets the
* falling edge of y, which dominates the delay on a falling rail.
xgain  y      x      rail  rail sky130_fd_pr__pfet_01v8_hvt w=1    l=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xsink  y      vss    vss   vss  sky130_fd_pr__nfet_05v0_nvt w=1    l=4 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Regenerative output
* ----------------------------------------------------------------------------

* long-channel Schmitt inverter
xsp1   upper y     rail  rail  sky130_fd_pr__pfet_01v8     w=0.42 l=2 ad=0.12 as=0.12 pd=1.42  ps=1.42
xsp2   flip  y     upper rail  sky130_fd_pr__pfet_01v8     w=0.42 l=2 ad=0.12 as=0.12 pd=1.42  ps=1.42
xsn2   flip  y     lower vss   sky130_fd_pr__nfet_01v8     w=0.42 l=2 ad=0.12 as=0.12 pd=1.42  ps=1.42
xsn1   lower y     vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=2 ad=0.12 as=0.12 pd=1.42  ps=1.42

* feedback devices set the hysteresis of the output stage
xfp    vss   flip  upper rail  sky130_fd_pr__pfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
xfn    rail  flip  lower vss   sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.42  ps=1.42

* Output inverter. Below about 0.7 V of rail the native sink holds y low, so
* an even number of inversions keeps out low until the input stage runs.
xop    out   flip  rail  rail  sky130_fd_pr__pfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
xon    out   flip  vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw1    x      vss  2f   $ wire load
cw5    y      vss  2f   $ wire load
cw2    mirror vss  2f   $ wire load
cw3    tail   vss  2f   $ wire load
cw4    flip   vss  2f   $ wire load
cw6    out    vss  3f   $ wire load
cw7    kick   vss  2f   $ wire load

.ends cedstore_cmp
