* ============================================================================
* cedstore_bias.spice  self-cascode PTAT starving-current reference
* ============================================================================

.subckt cedstore_bias rail nbias vss

* ----------------------------------------------------------------------------
* PTAT pair
* ----------------------------------------------------------------------------

* weak inversion at 1 nA, so the 8:1 pair sets vx = UT ln 8 across xp3
xp6   d      d      rail   rail  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* eight repeated units of xp6 for matching, sources on the self-cascode tap x
xp5a  nbias  d      x      rail  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5b  nbias  d      x      rail  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5c  nbias  d      x      rail  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5d  nbias  d      x      rail  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5e  nbias  d      x      rail  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5f  nbias  d      x      rail  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5g  nbias  d      x      rail  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5h  nbias  d      x      rail  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Self-cascode
* ----------------------------------------------------------------------------

* W/L = 0.42/80 per half puts both halves in moderate inversion at 1 nA,
* built as four 20 um units because the kit's bins stop at L = 20 um
xp3a  s3a    g      rail   rail  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3b  s3b    g      s3a    rail  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3c  s3c    g      s3b    rail  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3d  x      g      s3c    rail  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2a  s2a    g      x      rail  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2b  s2b    g      s2a    rail  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2c  s2c    g      s2b    rail  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2d  g      g      s2c    rail  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Output diode and mirrors
* ----------------------------------------------------------------------------

* thick oxide at L = 8 um, nbias near 0.65 V at 1 nA, copied in every mirror
xnb   nbias  nbias  vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn6   d      nbias  vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2   g      nbias  vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* The sense node s follows the rail through xsc on a ramp and is held up by
* the leakage of xsl, so xsu lifts nbias and xsg and xsd2 pull g and d down
* while the core is off. Once the core runs, the nbias mirror xsd pulls s to
* ground, which turns all three off. A static device between core nodes was
* tried first and failed: it needs more than 0.6 V of drive at ss_cold, where
* start-up then took 5 ms, yet sees 0.3 V in operation at ff_hot.
xsc   rail   s      sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* low-threshold device at zero drive, tens of picoamps of pull-up
xsl   s      rail   rail   rail  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same as the output diode, so 1 nA pulls s down once the core runs
xsd   s      nbias  vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* source follower, lifts nbias to about s less 0.6 V
xsu   rail   s      nbias  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Both PMOS gate nodes are pulled down, since the core conducts only when g
* and d are low together. Pulling g alone left a false state at ff_hot with
* 37 nA in the self-cascode and d high.
xsg   g      s      vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd2  d      s      vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* s carries the bottom plate of xsc at 0.15 fF/um2 of plate

cw1   nbias  vss    4f     $ wire load
cw2   g      vss    1f     $ wire load
cw3   d      vss    1f     $ wire load
cw4   x      vss    1f     $ wire load
cw5   s      vss    4.7f   $ wire load

.ends cedstore_bias
