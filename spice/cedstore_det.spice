* ============================================================================
* cedstore_det.spice  hysteretic rail detector
* ============================================================================

.subckt cedstore_det rail vref rail_hi vss

* ----------------------------------------------------------------------------
* Rail divider
* ----------------------------------------------------------------------------

* 21 equal low-threshold elements of 76 mV each at 1.6 V, each body on its own
* source. Four devices an element give about 0.4 nA at tt, stiff against the
* tap loads, and 28 um2 for a tap mismatch under 2.5 mV sigma.
xd1a   vss   vss   n1    n1    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd1b   vss   vss   n1    n1    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd1c   vss   vss   n1    n1    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd1d   vss   vss   n1    n1    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd2a   n1    n1    n2    n2    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd2b   n1    n1    n2    n2    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd2c   n1    n1    n2    n2    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd2d   n1    n1    n2    n2    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd3a   n2    n2    n3    n3    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd3b   n2    n2    n3    n3    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd3c   n2    n2    n3    n3    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd3d   n2    n2    n3    n3    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd4a   n3    n3    n4    n4    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd4b   n3    n3    n4    n4    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd4c   n3    n3    n4    n4    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd4d   n3    n3    n4    n4    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd5a   n4    n4    n5    n5    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd5b   n4    n4    n5    n5    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd5c   n4    n4    n5    n5    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd5d   n4    n4    n5    n5    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd6a   n5    n5    n6    n6    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd6b   n5    n5    n6    n6    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd6c   n5    n5    n6    n6    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd6d   n5    n5    n6    n6    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd7a   n6    n6    n7    n7    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd7b   n6    n6    n7    n7    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd7c   n6    n6    n7    n7    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd7d   n6    n6    n7    n7    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd8a   n7    n7    n8    n8    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd8b   n7    n7    n8    n8    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd8c   n7    n7    n8    n8    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd8d   n7    n7    n8    n8    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd9a   n8    n8    n9    n9    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd9b   n8    n8    n9    n9    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd9c   n8    n8    n9    n9    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd9d   n8    n8    n9    n9    sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd10a  n9    n9    n10   n10   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd10b  n9    n9    n10   n10   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd10c  n9    n9    n10   n10   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd10d  n9    n9    n10   n10   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd11a  n10   n10   n11   n11   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd11b  n10   n10   n11   n11   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd11c  n10   n10   n11   n11   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd11d  n10   n10   n11   n11   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd12a  n11   n11   n12   n12   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd12b  n11   n11   n12   n12   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd12c  n11   n11   n12   n12   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd12d  n11   n11   n12   n12   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd13a  n12   n12   n13   n13   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd13b  n12   n12   n13   n13   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd13c  n12   n12   n13   n13   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd13d  n12   n12   n13   n13   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd14a  n13   n13   n14   n14   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd14b  n13   n13   n14   n14   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd14c  n13   n13   n14   n14   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd14d  n13   n13   n14   n14   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd15a  n14   n14   n15   n15   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd15b  n14   n14   n15   n15   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd15c  n14   n14   n15   n15   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd15d  n14   n14   n15   n15   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd16a  n15   n15   n16   n16   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd16b  n15   n15   n16   n16   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd16c  n15   n15   n16   n16   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd16d  n15   n15   n16   n16   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd17a  n16   n16   n17   n17   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd17b  n16   n16   n17   n17   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd17c  n16   n16   n17   n17   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd17d  n16   n16   n17   n17   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd18a  n17   n17   n18   n18   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd18b  n17   n17   n18   n18   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd18c  n17   n17   n18   n18   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd18d  n17   n17   n18   n18   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd19a  n18   n18   n19   n19   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd19b  n18   n18   n19   n19   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd19c  n18   n18   n19   n19   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd19d  n18   n18   n19   n19   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd20a  n19   n19   n20   n20   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd20b  n19   n19   n20   n20   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd20c  n19   n19   n20   n20   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd20d  n19   n19   n20   n20   sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd21a  n20   n20   rail  rail  sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd21b  n20   n20   rail  rail  sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd21c  n20   n20   rail  rail  sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xd21d  n20   n20   rail  rail  sky130_fd_pr__pfet_01v8_lvt w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* ----------------------------------------------------------------------------
* Capacitive divider
* ----------------------------------------------------------------------------

* One capacitive divider a tap, in units of about 810 fF (1:2 rail to tap 7,
* 2:5 rail to tap 6). Bottom plates (c1) face the rail and vss, so no plate
* parasitic lands on a tap. The gate and well capacitance of the stack and the
* comparator input load each tap with about 0.2 pF, which the small trim
* capacitors to the rail balance on fast rail steps.
xc7u1  n7    rail  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc7t   n7    rail  sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xc7l1  n7    vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc7l2  n7    vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc6u1  n6    rail  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc6u2  n6    rail  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc6t   n6    rail  sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xc6l1  n6    vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc6l2  n6    vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc6l3  n6    vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc6l4  n6    vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc6l5  n6    vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ----------------------------------------------------------------------------
* Tap select
* ----------------------------------------------------------------------------

* tap 6 while rail_hi is low, tap 7 while high
xs6    n6    rail_lo sense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs7    n7    rail_hi sense vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* long-channel inverter for the complement
xip    rail_lo rail_hi rail rail sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xin    rail_lo rail_hi vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Comparator
* ----------------------------------------------------------------------------

xcmp   rail  sense vref  rail_hi vss cedstore_cmp

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* n-well to substrate of each element, 50 um2 and 45 um of edge
cwd1   n1    vss  40f  $ wire load
cwd2   n2    vss  40f  $ wire load
cwd3   n3    vss  40f  $ wire load
cwd4   n4    vss  40f  $ wire load
cwd5   n5    vss  40f  $ wire load
cwd6   n6    vss  40f  $ wire load
cwd7   n7    vss  40f  $ wire load
cwd8   n8    vss  40f  $ wire load
cwd9   n9    vss  40f  $ wire load
cwd10  n10   vss  40f  $ wire load
cwd11  n11   vss  40f  $ wire load
cwd12  n12   vss  40f  $ wire load
cwd13  n13   vss  40f  $ wire load
cwd14  n14   vss  40f  $ wire load
cwd15  n15   vss  40f  $ wire load
cwd16  n16   vss  40f  $ wire load
cwd17  n17   vss  40f  $ wire load
cwd18  n18   vss  40f  $ wire load
cwd19  n19   vss  40f  $ wire load
cwd20  n20   vss  40f  $ wire load
cwd21  rail  vss  40f  $ wire load

* MIM bottom plates at 0.12 fF/um2
cwcu   rail  vss  150f  $ wire load
cws    sense vss  2f    $ wire load
cwo    rail_lo vss 2f   $ wire load

.ends cedstore_det
