.. ===========================================================================
.. datasheet.rst  cedstore store charger datasheet
.. ===========================================================================

=====================================
cedstore store charger for SKY130
=====================================

1. Description
==============

cedstore charges an on-chip store capacitor to above 7 V from the
intermediate rail of a wireless-powered sensor tag. A clocked 13-stage
Dickson pump of diode-connected pfet_g5v0d10v5 devices lifts charge from the
harvester's 1.40-1.85 V rail into the store. It runs in hysteretic bursts
under a rail detector, which starts the pump when the rail rises through VH
(1.75 V) and stops it when the rail falls through VL (1.50 V), so the pump
spends only the charge that the harvester has put on the rail. A
store-limit comparator stops the pump at VLIM (9.25 V at tt, 9.44 V at ss
and 70 C, lim in the sign-off run of section 6), below the 10.5 V drain
rating of the pump devices.
The oscillator, drivers, both comparators and the logic draw about 25 nA
from the rail.

The IP is hand-written SPICE on the sky130A kit. The drivers, the pump and
the rail decoupling form one core, which is drawn in Magic from the kit's
device generators and simulated from its extracted netlist wherever a
testbench holds it. The store itself belongs to the user (section 9).

The main figures are listed below, at the typical corner (tt, 1.6 V rail,
27 C) unless the run named says otherwise. "Sign-off" is the sign-off run
of section 6, which gives every row over the corners. The sweeps of
section 8 were run on the logic as it stood before the flow's netlist, which
raised the overhead testbench by 1.2 nA, and before the store limit of
design notes 3.19. Their 7 V point reads 24.2 % against 23.8 % in the
sign-off run.

=============================================  ===========  ==========================================
Quantity                                       Typical      Run (netlist)
=============================================  ===========  ==========================================
Store voltage, 1.6 V rail, 4 nA load           9.23 V       sign-off, steady at tt (extracted core)
Efficiency, 7 V store, 20 nA load              23.8 %       sign-off, eff at tt (extracted core)
Rail current of the overhead blocks            25.9 nA      sign-off, overhead at tt (schematic)
VH, VL                                         1.770 V,     sign-off, det at tt (schematic)
                                               1.493 V
Store limit VLIM                               9.242 V      sign-off, lim at tt (schematic)
Clock frequency                                20.5 kHz     sign-off, osc at tt (schematic)
First pump enable from empty                   3.44 ms      ``make startup-run`` (extracted core)
Store leakage through the stopped pump         0.013 nA     sign-off, leak at ff_hot (extracted core)
Core area                                      0.518 mm2    sign-off of the core (layout)
=============================================  ===========  ==========================================

2. Block diagram and operation
==============================

The top cell ``cedstore`` holds the blocks below. The harvester is not part
of the IP, and the testbenches model it as shown.

.. code-block:: text

        harvester (testbench): 300 nA || 20 MOhm || 1.9 V limiter || 100 pF
             |
           rail --+-------------+---------------+-----------------------------+
                  |             |               |                             |
                [det] rail_hi [ctrl] run --> [osc] clk --> [drv] p1,p2 --> [pump] --+--> store
                  |             ^   ^           ^                                   |
                vref    full ---+   test_en   [bias] nbias                          |
                  |       ^                                                         |
                  +---- [lim] <-----------------------------------------------------+

The drivers, the pump and 340 pF of rail decoupling (cedstore_decap, from
rail to vss) form cedstore_core, the drawn part of the IP.

The control law is ``run = !full & (rail_hi | test_en)``. While run is
high, the oscillator runs near 20 kHz and the drivers switch the flying
capacitors in two non-overlapping phases. Every burst starts with p1, the
phase that lifts the last flying capacitor, so the store rises in every
burst however short. A released detector does not cut the phase in
progress. The control logic holds run until the clock edge that ends that
phase, and no new phase starts after it. full, in contrast, stops run at
once. When run falls, clk parks low and both phases fall.

In normal operation the harvester charges the rail until it passes VH. The
detector then asserts rail_hi, and each phase edge draws charge from the
rail into the pump until the rail falls through VL, which ends the burst.
The 340 pF of decoupling in the core keeps the step of one phase edge under
half of the detector's window. With an empty store each burst lasts about
two clock periods. At a 7 V store the running pump draws about 0.88 uA from
the rail (efficiency testbench at tt), three times the 300 nA of the
harvester model, so the pump goes on in bursts until the limit stops it.

The limit compares a tap of the store divider with the same 0.5 V reference.
When the store reaches VLIM, full stops the pump in every mode, the test
mode included, and releases it once the load has drawn the store back below
the trip. With test_en asserted the pump runs regardless of the
rail detector. The pin may be left open, since a pull-down in the IP holds
it low.

The blocks are listed below.

==============  ============================================================
Cell            Function
==============  ============================================================
cedstore_bias   self-cascode PTAT reference of about 1 nA, starving current
                for the oscillator, with its own start-up
cedstore_osc    three-stage current-starved ring with stacked diode
                devices and regeneration stages, clk parked low while run
                is low
cedstore_drv    two-phase non-overlapping drivers with a first-phase latch
cedstore_pump   13-stage Dickson pump, bulk-switched pfet_g5v0d10v5 diodes,
                flying capacitors of cap_mim_m3_1, series pairs from stage 7
cedstore_decap  340 pF of rail decoupling, thick-oxide MOS beside MIM
cedstore_cmp    subthreshold comparator with a zero-VGS tail and kicks
                driven by rail moves
cedstore_det    rail detector, 21-element stacked-MOS divider, tap 6 while
                low (VH) and tap 7 while high (VL)
cedstore_lim    store limit, 37-element stacked-MOS divider at tap 2 with a
                MIM divider of the same ratio beside it
cedstore_ctrl   control law and burst framing on clk, two set-and-clear
                flip-flops, five gates and three clock buffers of
                sky130_fd_sc_hd, placed and routed by the stock OpenROAD
                flow; the test pin's pull-down is in the top cell
==============  ============================================================

3. Pins
=======

The top cell has the pins below, in subcircuit order. Logic levels are those
of the rail.

=========  =========  ====================  ===============================================
Pin        Direction  Range                 Function
=========  =========  ====================  ===============================================
rail       supply     1.40-1.85 V           harvester rail, which feeds every block
store      output     0 V to VLIM           store capacitor, up to 9.55 V peak (section 9)
vref       input      0.5 V through 1 MOhm  reference of both comparators
test_en    input      0 V to rail           forces the pump on past the rail detector,
                                            held low in the IP when open (about 0.5 nA)
run        output     0 V to rail           pump enable
full       output     0 V to rail           store at VLIM, gates the pump in every mode
vss        supply     0 V                   ground
=========  =========  ====================  ===============================================

4. Operating conditions
=======================

The IP is specified over the conditions below. The rows of section 6 are
checked at the three corners below. The store limit trips highest at ss and
70 C, where its stack is weakest against its well junctions, so the limit
and the ratings after a charge from empty are also checked there.

============================  ===========  ===========  ===========  ===============================
Condition                     Minimum      Typical      Maximum      Note
============================  ===========  ===========  ===========  ===============================
rail                          1.40 V       1.6 V        1.85 V       the harvester's limiter may
                                                                     lift it to 1.9 V while the
                                                                     pump is stopped
temperature                   0 C          27 C         70 C
store capacitance             100 pF                                 series pair of cap_mim_m3_1
                                                                     (section 9)
store load                                 4 nA                      the efficiency row is at 20 nA
reference                                  0.5 V                     through 1 MOhm
harvester current                          300 nA                    Norton source with 20 MOhm
harvester rail capacitor                   100 pF
============================  ===========  ===========  ===========  ===============================

The testbenches use the corners below. Resistors and capacitors of the kit
move with the process.

=======  =======  ======  ===========  ==============================
Corner   Process  Rail    Temperature  Resistors and capacitors
=======  =======  ======  ===========  ==============================
tt       tt       1.6 V   27 C         nominal
ss_cold  ss       1.40 V  0 C          high
ff_hot   ff       1.85 V  70 C         low
=======  =======  ======  ===========  ==============================

The store and efficiency rows hold the rail at 1.6 V at every corner, as
the specification states them, and the raised ratings rows run at the
limiter's 1.9 V.

The harvester expected is a passive rectifier and multiplier on the same
tag, charging the rail with a few hundred nanoamps. The testbenches model it
as a 300 nA Norton source with a 20 MOhm shunt, a 1.9 V limiter and a
100 pF rail capacitor. A harvester that gives less current lengthens the
time between bursts.

5. Changes from the reference design
====================================

cedstore follows the two-step scheme of the reference paper on high-voltage
on-chip energy storage for a wireless-powered PMU (90 nm CMOS, 5.8 GHz). A
passive rectifier charges an intermediate rail, and a Dickson converter
under a hysteretic voltage detector lifts its charge to the store (Sections
II and IV). The move to SKY130 changed the points below.

.. list-table::
   :header-rows: 1
   :widths: 16 26 30 28

   * - Item
     - Reference design (section of the paper)
     - cedstore on SKY130
     - Reason
   * - Rail window
     - VPMU of 1.2 V, VH 1.24 V and VL 1.08 V (V.A)
     - a window of about 1.55-1.75 V (VH 1.75 V, VL 1.50 V) on a rail
       of 1.40-1.85 V
     - SKY130 diode drops are larger. The pump's diodes drop about
       0.85 V at tt, so a 1.2 V rail would leave each stage under
       0.3 V of gain.
   * - Pump diodes
     - diode-connected transistors of 0.12/0.18 um (IV, Fig. 4)
     - diode-connected pfet_g5v0d10v5 of 4/1 um, the output diode
       40/0.5 um, each in its own n-well, which a cross-coupled
       pfet_g5v0d10v5 pair ties to the higher of its two terminals
     - A 10 V store needs the 10.5 V drain rating of the thick-oxide
       device. With the well switched, body effect cannot starve the
       upper stages and no junction is forward-biased.
   * - Stages and capacitors
     - 9 stages of 6.25 pF, about 8.3 V at 4 nA from 1.2 V (IV, Eq. 4)
     - 13 stages of 8 pF, as series pairs of 16 pF from stage 7 up and a
       last pair of 24 pF
     - 13 is the least count that delivers 20 nA into a 7 V store at
       ss_cold. One cap_mim_m3_1 holds 5.0 V, so a pair takes its place
       wherever one capacitor could see more.
   * - Leakage devices
     - stacked low-leakage high-threshold devices in the regeneration
       inverters (IV, Fig. 5)
     - stacked long-channel devices: a regeneration stage starved through
       8 um devices, a thick-oxide stage whose thresholds add to more than
       the typical rail, and long delay stacks in the drivers
     - The kit has a high-threshold pfet but no high-threshold nfet.
       Long channels and thick oxide hold the crowbar and leakage at
       every corner.
   * - Store limit
     - none, 10 V with the output open (IV)
     - a comparator stops the pump at VLIM 9.25 V (9.44 V at ss and
       70 C), from a 37-element stacked-MOS divider at tap 2 drawing under
       1 nA
     - The last pump node rises above the store by a diode drop and the
       ripple, and must stay below the 10.5 V drain rating, each half of
       the store's pair below 5.0 V.
   * - Store-limit divider
     - not present
     - a MIM divider of the same ratio beside the MOS divider, with MIM
       feeds to every stack node
     - The MOS stack carries picoamps and would lag a moving store by
       milliseconds. The MIMs make the tap follow the store while the
       stack sets the DC ratio.
   * - Rail decoupling
     - the buffer capacitor CPMU of the rail (II)
     - 340 pF of thick-oxide MOS and MIM in the core, beside the
       harvester's 100 pF
     - One phase edge into an empty store draws up to 45 pC. On 100 pF
       alone that stepped the rail through the whole detector window.
   * - Drivers
     - two clock buffers (IV, Fig. 4)
     - non-overlapping drivers with a break-before-make gap, whose first
       phase after enable is always p1, the phase of the last flying
       capacitor
     - One edge of an empty pump could take the harvester's 100 pF rail
       from VH to near VL, so a burst may hold a single edge, which must
       lift the store.
   * - Oscillator bias
     - three-stage ring with stacked diode devices, 19 kHz at 14 nA (IV,
       Fig. 5)
     - the same ring, starved from a self-cascode PTAT reference of about
       1 nA, 14.6-29.7 kHz over the corners
     - A zero-VGS starving device would spread the clock from about 4 kHz
       at ss_cold to 100 kHz at ff_hot, too slow for the pump at one end
       and too costly in switched charge at the other.
   * - Detector
     - divider, comparator and zero-VGS bias, with an on-chip 500 mV
       reference (V.A, Fig. 6)
     - the same scheme, a 21-element stacked-MOS divider with a MIM
       divider per tap and rail-driven kicks in the comparator, the
       reference from outside through 1 MOhm
     - The rail rises at up to 2 V/ms under the harvester and falls at up
       to about 8 V/ms in a burst, far faster than a picoamp divider and
       a zero-VGS tail follow.
   * - Test pin
     - not present
     - test_en forces the pump on, and full still stops it
     - Steady-state tests must run the pump at a rail inside the
       detector's window.

6. Results
==========

The table below is generated from the reports of a whole sign-off run. After
each sign-off run it is remade with ``make datasheet`` (or ``make datasheet
SIGNOFF_RUN=DIR`` for a run kept elsewhere). The source column says whether
a figure comes from the schematic, from the extracted core (the rest of the
circuit being schematic), from the core alone or from the model.

.. include:: datasheet_results.inc

7. Curves
=========

Each curve is drawn by ``scripts/datasheet_plots.py`` (``make plots``) from a
recorded run, named in its caption.

7.1 Start-up from empty
-----------------------

.. figure:: plot_startup.png

   Store, rail and run against time from an empty store and rail, with
   test_en low, on the harvester model and a 100 pF store. Startup
   testbench at tt, run for 12 ms (``signoff sim -j 2 --samples 0
   signoff/cedstore.toml startup --corner tt --at t_stop=12m``, ``make
   startup-run``), extracted core, 100 ns largest step. The sign-off run
   stops at 9 ms.

The rail reaches VH 3.44 ms after the start, and the pump then runs in 11
bursts within the 12 ms of the run. Each burst lasts 89-119 us, about two
clock periods, and starts with p1. It ends at the clock edge that follows
the detector's release, so the phase in progress finishes and no new phase
starts. The first burst lifts the store by 258 mV and the later ones by
72-122 mV, and the rail never falls below 1.424 V. The step of this
testbench is discussed in section 8.4.

7.2 Store charged from empty (model)
------------------------------------

.. figure:: plot_model_charge.png

   Store and rail against time as the real-number model charges a 1 nF
   store from empty on the 300 nA harvester, with test_en low and no load.
   Model testbench at tt and a 1.6 V rail in the sign-off run of section 6
   (``make plot-model MODEL_RUN=DIR``), with
   the model's parameters characterised in the same run from the blocks at
   tt, the core extracted.

The model reaches VLIM (9.242 V) after 0.751 s, and the store then holds
41.1 nJ above a 1.8 V load floor (row usable_energy). Both agree within
0.04 % at half the model's 1 us step. The rail runs in bursts between VH
and VL while the pump is strong. Above about 8.9 V the pump's open-circuit
voltage at the rail comes near the store, and the rail then rests just
above VL with the pump running until the limit trips.

In the same run the model's steady store at a 1.6 V rail and 4 nA was
9.242 V against 9.233 V from the extracted transistors, 9.4 mV apart
(row model, at most 150 mV). The model's parameters at tt were VH 1.770 V,
VL 1.494 V, VLIM 9.242 V, a 20.5 kHz clock, 10.6 nA idle and 14.8 nA
clocked overhead, a pump of 10.76 V open-circuit behind 75.1 MOhm at a
1.6 V rail rising 14.3 V per volt of rail, and 150 nA plus 13.3 times the
output current from the rail while running. The comparison of the pump
alone on a floating store is open (pending list, model_pump_float).

7.3 Efficiency
--------------

.. figure:: plot_efficiency.png

   Efficiency from rail to store against the held store voltage at a 20 nA
   load (left) and against the load at a 7 V store (right), counting the
   clock, drivers and both detectors. Efficiency testbench at tt, 1.6 V
   rail, extracted core, at its 0.5 us largest step (``make sweep-eff``,
   section 8.2). The open points repeat 3 V, 8 V and 9 V at 0.25 us and
   0.125 us (``make sweep-eff-step``, section 8.4).

From a 3 V to a 7 V store the rail gives 15.7 to 17.5 times the charge
that reaches the store, so the efficiency grows nearly in proportion to the
store voltage. Above 7 V the 0.5 us step no longer serves. At 0.25 us and
0.125 us the curve flattens at 25.5-25.9 % from 8 V to 9 V, where the line
at 0.5 us shows a peak of 27.1 % at 8 V and 23.5 % at 9 V. Those two points
of the line are therefore about 1.5-2 points off. At light load the 11 nA
of static rail current weighs more, a quarter of the rail current at a
2 nA load.

7.4 Thresholds over corners and mismatch
----------------------------------------

.. figure:: plot_thresholds.png

   VH and VL (left) and VLIM (right) at each corner and over 30 fixed-seed
   mismatch samples at tt, with the specification's windows shaded and the
   project's 9.5 V ceiling on VLIM dashed. det and lim testbenches,
   schematic, from the sign-off run of section 6.

7.5 Layout
----------

.. figure:: cedstore_core.png

   cedstore_core as drawn by ``layout/cedstore_core.tcl``, pictured by
   ``layout/cedstore_core_png.py``. The flying capacitors of the 13 stages
   run along the top and down the right, the drivers sit at the left, and
   the seven tiles of rail decoupling lie along the bottom. The core covers
   0.518 mm2.

8. Sweeps
=========

The sweeps below take longer than CI allows and are run by make targets
outside it. Each is recorded in ``doc/sweeps`` as a CSV, which also holds
what the command printed, and as the table shown here. A point that failed
stays in its table with its reason.

8.1 Store voltage against the rail
----------------------------------

``make sweep-rail`` runs the steady testbench at tt with the rail at each
value (test_en asserted, 4 nA load, 10 pF store, extracted core). Each
point settles the store from two starts 0.5 V either side of VLIM and gives
the lower average.

.. include:: sweeps/rail.inc

From 1.5 V up the store limit holds the store in both starts, and the
average over whole limit cycles rises from 9.16 V to 9.26 V with the rail.
At 1.40 V the testbench printed no figure. The start from below had
fallen from 8.75 V to 8.41 V and was still falling by about 13 mV/ms at the
end of the run, and the start from above had tripped the limit early and
fallen to 8.97 V. At that rail the pump, not the limit, sets the store,
somewhat below 8.4 V at tt, and the 400 clock periods of each run are too
short for the ladder to settle from 0.5 V away.

8.2 Efficiency against the store voltage
----------------------------------------

``make sweep-eff`` runs the efficiency testbench at tt with the store held
at each voltage (1.6 V rail, test_en asserted, extracted core). The testbench
prints its efficiency for a 7 V store, so the efficiency here is computed by
``scripts/record_sweep.py`` from the rail and store charges at the point's
own store voltage, with the 20 nA load in bursts.

.. include:: sweeps/eff_store.inc

8.3 Efficiency against the load
-------------------------------

The efficiency testbench holds its store with a source, so the load enters
only through the burst duty (the load over the pump's current). The table is
therefore computed from the 7 V run of 8.2, and a load above the pump's
current at 7 V gets no figure, since the pump cannot hold the store there.

.. include:: sweeps/eff_load.inc

8.4 Smaller steps
-----------------

The startup testbench runs at a 100 ns step. At 500 ns and 250 ns a time
step could set both registers of the control logic with no request, which
started a phase from a rail below VL, and 100 ns did not do so at any
corner (design notes, 6.8 and 6.10). Its figures at 100 ns have not been
compared with a run at 50 ns (pending list, startup_half_step).

The efficiency testbench takes its largest step as the deck parameter
max_step, added for this check with its default at the 0.5 us that the
testbench always used. Its 7 V run gives 24.236 % before and after the
change. ``make sweep-eff-step`` repeats the top of the store sweep at
0.25 us and 0.125 us, and a run of the ends at 0.25 us
(``signoff sim -j 2 --samples 0 signoff/cedstore.toml eff --corner tt
--at vst=3,9 --at max_step=0.25u``, recorded in
``doc/sweeps/eff_step_ends.csv``) adds the 3 V point.

.. include:: sweeps/eff_step.inc

.. include:: sweeps/eff_step_ends.inc

At 3 V the half step moves the efficiency by 0.1 points and at 7 V by
about 0.5 points (design notes, 5.15), but at 8 V and 9 V by 1.3 and
1.8 points, in opposite directions, while 0.25 us and 0.125 us agree
within 0.25 points. From 0.5 us to 0.25 us the rail charge of the
measuring window moves by 1.6 % at 3 V, 2.8 % at 8 V and 10 % at 9 V, and
why it moves most at the highest store has not been traced. The 8 V and
9 V points of 8.2 should be read
from the 0.125 us runs. The points of 8.1 rest on the steady testbench's
own 1 us step, which at tt agreed with 0.5 us within 1 mV (design notes,
5.15).

9. Using the store
==================

The store is not part of the top cell. It must be a series pair of
cap_mim_m3_1 of at least 100 pF, from store to vss, because one MIM holds
only 5.0 V and the store reaches 9.55 V at its peak (ratings_empty at ss,
70 C and the 1.9 V rail, extracted core). The ratings rows of section 6 are
shown for 100 pF. A smaller store moves further in one pump period, so the
limit's overshoot and the highest pump node rise. At ss, 70 C and low
passives, outside the three corners, a charge from empty leaves the store
at 9.78 V and the last pump node at 10.61 V, over its 10.5 V rating. That
case is open (design notes, 3.19).

A series pair has no DC path to its mid node, so the split between its
halves follows the leakage of the two halves. The user must hold the mid
node near half the store, for example with two equal reverse-biased diodes
or matched picoamp leakers across the halves, far above the MIM leakage and
far below the load. The pump's own pairs carry such leakers, and the split
testbench shows that they hold each half under 5.0 V with 1 TOhm across the
other half (row peak_cap_split).

The load on the store must stay below the pump's current at the store
voltage in use (50 nA at 7 V and tt, section 8.2). A step-down regulator
will serve the tag from the store later. The energy it can draw is
C (V\ :sup:`2` - Vmin\ :sup:`2`) / 2 (the reference paper, Section II,
Eq. 2), about 4.1 nJ for 100 pF charged to 9.2 V with a 1.8 V floor.
