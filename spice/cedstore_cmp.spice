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

* Rail-rise kick. A rising rail drives 5 pF times its slope into the native
* diode, and the native mirror copies it into the tail, about 10 nA at the
* harvester's 2 V/ms. The zero-VGS tail alone carries under 0.3 nA at ss_cold,
* which let the rail pass VH by more than 130 mV before x had slewed. Natives
* because the node rests at vss and must conduct from there, where a
* low-threshold diode left a 0.3 V dead band. The mirror adds one tail unit at
* rest. The kick is held off while the output is high.
xcl    lift   rail   sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xld    lift   lift   vss   vss  sky130_fd_pr__nfet_05v0_nvt w=1    l=4 ad=0.29 as=0.29 pd=2.58  ps=2.58
xlm    tail   lift   vss   vss  sky130_fd_pr__nfet_05v0_nvt w=1    l=4 ad=0.29 as=0.29 pd=2.58  ps=2.58
xlo    lift   out    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42

* Rail-step kick. A falling rail pulls the kick node below vss through the
* capacitor, and the wide low-threshold device then adds a burst of tail
* current that decays over tens of microseconds. The capacitor is 5 pF, so a
* burst falling at 10 V/ms keeps about 50 nA in the tail and slews x within a
* few microseconds of the crossing (1.6 pF left 6 to 8 us, 60 to 80 mV of
* rail).
* The native diode pins the node at vss between steps, and the reset holds it
* there while the output is low.
xkick  tail   vss    kick  vss  sky130_fd_pr__nfet_01v8_lvt w=20   l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xkrst  kick   kick   vss   vss  sky130_fd_pr__nfet_05v0_nvt w=1    l=4 ad=0.29 as=0.29 pd=2.58  ps=2.58
xkoff  kick   flip   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42
xck    kick   rail   sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* pair of two devices a side, 28 um2 for a 3-sigma offset under 5 mV, low
* threshold for tail headroom at a 0.5 V input
xinp1  x      inp    tail  vss  sky130_fd_pr__nfet_01v8_lvt w=7    l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xinp2  x      inp    tail  vss  sky130_fd_pr__nfet_01v8_lvt w=7    l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xinn1  mirror inn    tail  vss  sky130_fd_pr__nfet_01v8_lvt w=7    l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xinn2  mirror inn    tail  vss  sky130_fd_pr__nfet_01v8_lvt w=7    l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58

* mirror load, large area because its mismatch adds to the pair's
xload  mirror mirror rail  rail sky130_fd_pr__pfet_01v8     w=5    l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xout   x      mirror rail  rail sky130_fd_pr__pfet_01v8     w=5    l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Native follower from the reference holds x near 0.4 V while the output is
* high. Without it x sinks onto the tail, the starved inp side passes almost
* none of a kick, and a rail step ending 70 mV above the threshold still
* brings the output low. It is four units wide because the kicked tail
* pulled x well below vref at ff_hot through one unit, and x then had 0.35 V
* to climb on a burst. A short 4/1 clamp gained 4 mV more on that climb but
* held x at 0.52 V, and the comparator then stopped switching at a 1.3 V
* rail.
xclamp rail   inn    x     vss  sky130_fd_pr__nfet_05v0_nvt w=4    l=4 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------

* High threshold keeps y low while the rail is too low for the input stage.
* The small gate keeps the node x fast. The sink of one tail unit holds y low
* at a low rail and sets the falling edge of y on a slow rail.
xgain  y      x      rail  rail sky130_fd_pr__pfet_01v8_hvt w=1    l=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xsink  y      vss    vss   vss  sky130_fd_pr__nfet_05v0_nvt w=1    l=4 ad=0.29 as=0.29 pd=2.58  ps=2.58

* Kicked pull-down of y, armed only while the output is high. A rail step
* drives the drain node below vss, and the pull then supplies the falling
* edge of y that the half-nanoamp sink would take tens of microseconds to
* give. The 5 pF keeps it near 10 nA ten microseconds after the step at
* ss_cold. Both kick nodes are held at vss while the output is low, because
* rail sag during a slow rising edge of y would otherwise charge them and pull
* y straight back down as the output rises, and each such toggle of the
* detector's tap switch draws charge off its upper tap.
xarm   y      out    arm   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58
xdrop  arm    vss    drain vss  sky130_fd_pr__nfet_01v8_lvt w=4    l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xdrst  drain  drain  vss   vss  sky130_fd_pr__nfet_05v0_nvt w=1    l=4 ad=0.29 as=0.29 pd=2.58  ps=2.58
xdoff  drain  flip   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42  ps=1.42
xcd    drain  rail   sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Regenerative capacitor. When the kicked pull-down flips the output, x can
* still sit at the clamp, and the gain device would then lift y back over the
* Schmitt threshold as the pull-down disarms, so rail_hi would fall and rise
* again within a microsecond. The rising flip lifts x by about 0.5 V through
* the 10 fF, which turns the gain device off until the input stage has caught
* up. Every femtofarad here slows x on a burst, and 10 fF still holds off the
* rebound. The falling flip on a rising edge pushes x the same way the input does.
xcx    x      flip   sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25

* ----------------------------------------------------------------------------
* Regenerative output
* ----------------------------------------------------------------------------

* Schmitt inverter. Long nfets limit the current it draws while y crosses
* mid-rail, and the short pfets raise its falling threshold, so y has less to
* fall after a step.
xsp1   upper y     rail  rail  sky130_fd_pr__pfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
xsp2   flip  y     upper rail  sky130_fd_pr__pfet_01v8     w=0.42 l=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
xsn2   flip  y     lower vss   sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.12 as=0.12 pd=1.42  ps=1.42
xsn1   lower y     vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.12 as=0.12 pd=1.42  ps=1.42

* Feedback devices set the hysteresis of the output stage, and the long pfet
* keeps the falling threshold of y high. The nfet is long because with y
* part way up it and the lower inverter nfet carried microamps, which dipped
* the rail through its source impedance and held the comparator at VH.
xfp    vss   flip  upper rail  sky130_fd_pr__pfet_01v8     w=0.42 l=4 ad=0.12 as=0.12 pd=1.42  ps=1.42
xfn    rail  flip  lower vss   sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.12 as=0.12 pd=1.42  ps=1.42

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
cw8    drain  vss  2f   $ wire load
cw9    arm    vss  1f   $ wire load
cw12   lift   vss  2f   $ wire load

* MIM bottom plates at 0.12 fF/um2, 7500 um2 facing the rail and 5 um2 on flip
cw10   rail   vss  900f $ wire load
cw11   flip   vss  1f   $ wire load

.ends cedstore_cmp
