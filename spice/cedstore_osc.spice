* ============================================================================
* cedstore_osc.spice  current-starved three-stage ring oscillator
* ============================================================================

.subckt cedstore_osc rail en nbias clk vss

* ----------------------------------------------------------------------------
* Core supply and starving bias
* ----------------------------------------------------------------------------

* diode drop lowers the core rail vr, and with it the switched charge
xpd   vr     vr     rail   rail  sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pbias diode matched to the pull-up starving devices
xpb   pbias  pbias  vr     vr    sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same size as the reference output diode, so 1:1
xnb   pbias  nbias  vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------

* Starving devices are long for output resistance and 1:1 with the reference.
* Inner devices use L = 1.5 um: at L = 0.5 um the stage gain at mid-rail fell
* below 2 and the ring settled at a DC point instead of oscillating.
xt1   h1     pbias  vr     vr    sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1   n1     n3     h1     vr    sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1   n1     n3     e1     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1   s1     nbias  vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* park: en low opens the pull-down of stage 1 and holds n1 at vr, so clk rests low
xne   e1     en     s1     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpe   n1     en     vr     vr    sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xt2   h2     pbias  vr     vr    sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2   n2     n1     h2     vr    sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2   n2     n1     s2     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2   s2     nbias  vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xt3   h3     pbias  vr     vr    sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3   n3     n2     h3     vr    sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3   n3     n2     s3     vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3   s3     nbias  vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Regeneration
* ----------------------------------------------------------------------------

* Stage r1 is starved like the ring, so the slow edge of n3 draws no more
* than the starving current through it.
xr1t  r1a    pbias  vr     vr    sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1p  r1     n3     r1a    vr    sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1n  r1     n3     r1b    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1s  r1b    nbias  vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Thick-oxide stage whose thresholds add up to more than the tt rail, so the
* slow edge of r1 passes with subthreshold crowbar only.
xr2p  r2     r1     rail   rail  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2n  r2     r1     vss    vss   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* full-swing output into the driver input
xr3p  clk    r2     rail   rail  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3n  clk    r2     vss    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cw1   n1     vss    0.5f   $ wire load
cw2   n2     vss    0.5f   $ wire load
cw3   n3     vss    0.5f   $ wire load
cw4   vr     vss    2f     $ wire load
cw5   pbias  vss    1f     $ wire load
cw6   r1     vss    0.5f   $ wire load
cw7   clk    vss    3f     $ wire load

.ends cedstore_osc
