* ============================================================================
* cedstore_drv.spice  two-phase non-overlapping flying-capacitor drivers
* ============================================================================

.subckt cedstore_drv rail clk en p1 p2 vss

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* L = 0.5 um logic throughout, pull-up wider for equal edges
xpck   clkb   clk    rail   rail  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnck   clkb   clk    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpen   enb    en     rail   rail  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnen   enb    en     vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Non-overlap
* ----------------------------------------------------------------------------

* p1 is the phase of clk low, so a burst that starts from a parked clock
* begins with p1
xpx1a  x1a    clk    rail   rail  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx1b  x1b    f2     x1a    rail  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx1c  x1     enb    x1b    rail  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx1a  x1     clk    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnx1b  x1     f2     x1h    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnx1c  x1     enb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Once x1 has risen, a1 bypasses and disarms the f2 input, so the slow
* release edge cannot pull x1 back when the phase edge steps the rail.
xpx1h  x1b    a1     x1a    rail  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx1h  x1h    a1     vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xpx2a  x2a    clkb   rail   rail  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx2b  x2b    f1     x2a    rail  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx2c  x2     qb     x2b    rail  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx2a  x2     clkb   vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnx2b  x2     f1     x2h    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnx2c  x2     qb     vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpx2h  x2b    a2     x2a    rail  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx2h  x2h    a2     vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* First-phase latch
* ----------------------------------------------------------------------------

* Reset while en is low and set by the first p1 request. Until it is set, qb
* holds p2 off, so a burst that starts while clk is high still begins with p1.
* The set input is b1, which en low forces low, rather than the delayed f1,
* since f1 outlasts a short drop of en and kept the latch set into the next
* burst. Set also waits for clkb. Set from x1, two gates earlier, still raced
* clkb at ss_cold on a falling clk and let a 20 ns p2 glitch ahead of the
* first p1.
xpqa   qa     enb    rail   rail  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpqb   q      qb     qa     rail  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnqa   q      enb    vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnqb   q      qb     vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpqba  qbp    q      rail   rail  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpqbb  qb     b1     qbp    rail  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpqbc  qb     clkb   qbp    rail  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnqba  qb     q      vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnqbb  qb     b1     qbn    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnqbc  qbn    clkb   vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Phase 1 buffer
* ----------------------------------------------------------------------------

* taper about 1:2.5:4 into split final gates
xpa1   a1     x1     rail   rail  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna1   a1     x1     vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb1   b1     a1     rail   rail  sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnb1   b1     a1     vss    vss   sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
* Separate gate drivers: gp turns the pull-up off fast and on slowly, gn
* does the reverse for the pull-down, so the final stage never conducts
* rail to ground.
xpgp1  gp1    b1     rail   rail  sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xngp1  gp1    b1     vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgn1  gn1    b1     rail   rail  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngn1  gn1    b1     vss    vss   sky130_fd_pr__nfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78
* 500 ns rise and 330 ns fall into 75 pF at tt, L above minimum for leakage
xpo1   p1     gp1    rail   rail  sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xno1   p1     gn1    vss    vss   sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Phase 1 release delay
* ----------------------------------------------------------------------------

* d1 rises slowly after p1 falls and sets the break-before-make gap.
* The limiting stack has its gates on vss rather than on the phase, so its
* large gate area is never switched. The switch sits at the rail end so that
* the stack's own channel charge adds to the delay.
xps1   u1a    p1     rail   rail  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl1a  u1b    vss    u1a    rail  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl1b  u1c    vss    u1b    rail  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl1c  u1d    vss    u1c    rail  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl1d  d1     vss    u1d    rail  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd1   d1     p1     vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd1  d1     vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* thick oxide, so the slow edge of d passes with subthreshold crowbar only
xpf1   f1     d1     rail   rail  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnf1   f1     d1     vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Phase 2 buffer
* ----------------------------------------------------------------------------

* taper about 1:2.5:4 into split final gates
xpa2   a2     x2     rail   rail  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna2   a2     x2     vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb2   b2     a2     rail   rail  sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnb2   b2     a2     vss    vss   sky130_fd_pr__nfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
* Separate gate drivers: gp turns the pull-up off fast and on slowly, gn
* does the reverse for the pull-down, so the final stage never conducts
* rail to ground.
xpgp2  gp2    b2     rail   rail  sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xngp2  gp2    b2     vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgn2  gn2    b2     rail   rail  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngn2  gn2    b2     vss    vss   sky130_fd_pr__nfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78
* 500 ns rise and 330 ns fall into 75 pF at tt, L above minimum for leakage
xpo2   p2     gp2    rail   rail  sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xno2   p2     gn2    vss    vss   sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Phase 2 release delay
* ----------------------------------------------------------------------------

* d2 rises slowly after p2 falls and sets the break-before-make gap.
* The limiting stack has its gates on vss rather than on the phase, so its
* large gate area is never switched. The switch sits at the rail end so that
* the stack's own channel charge adds to the delay.
xps2   u2a    p2     rail   rail  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl2a  u2b    vss    u2a    rail  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl2b  u2c    vss    u2b    rail  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl2c  u2d    vss    u2c    rail  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl2d  d2     vss    u2d    rail  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnd2   d2     p2     vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcd2  d2     vss    sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* thick oxide, so the slow edge of d passes with subthreshold crowbar only
xpf2   f2     d2     rail   rail  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnf2   f2     d2     vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cedstore_drv
