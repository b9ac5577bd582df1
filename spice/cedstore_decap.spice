* ============================================================================
* cedstore_decap.spice  rail decoupling of the core
* ============================================================================

.subckt cedstore_decap rail vss

* Seven tiles, each a thick-oxide MOS capacitor with a MIM of the same
* footprint beside it, about 49 pF a tile and 340 pF in all. The kit's capm.10
* keeps diffusion, poly and metal1 from under a MIM, so the two cannot stack. One pump
* edge into an empty store draws up to about 45 pC, and with the 100 pF
* harvester rail this keeps the step under 125 mV, half the detector window.
* Thick oxide, because its gate leakage is negligible at the rail's 1.9 V
* limit, and the MOS stays in inversion down to a 1.2 V rail at ss_cold.
* Each MOS is drawn as 25 fingers of 20 x 20 um.
xm1    vss   rail  vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=500 l=20 nf=25 ad=145 as=145 pd=1000.6 ps=1000.6
xm2    vss   rail  vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=500 l=20 nf=25 ad=145 as=145 pd=1000.6 ps=1000.6
xm3    vss   rail  vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=500 l=20 nf=25 ad=145 as=145 pd=1000.6 ps=1000.6
xm4    vss   rail  vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=500 l=20 nf=25 ad=145 as=145 pd=1000.6 ps=1000.6
xm5    vss   rail  vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=500 l=20 nf=25 ad=145 as=145 pd=1000.6 ps=1000.6
xm6    vss   rail  vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=500 l=20 nf=25 ad=145 as=145 pd=1000.6 ps=1000.6
xm7    vss   rail  vss   vss   sky130_fd_pr__nfet_g5v0d10v5 w=500 l=20 nf=25 ad=145 as=145 pd=1000.6 ps=1000.6

* MIM top plate on the rail, so the bottom plate and its parasitic sit on vss
xc1    rail  vss   sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc2    rail  vss   sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc3    rail  vss   sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc4    rail  vss   sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc5    rail  vss   sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc6    rail  vss   sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xc7    rail  vss   sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.ends cedstore_decap
