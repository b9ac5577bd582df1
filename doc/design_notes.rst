.. ===========================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ===========================================================================

=========================
cedstore design notes
=========================

Each entry is a failure met while the first cut was designed and simulated on
the schematic, with its cause and the fix that is now in the design. Entries
still open are marked so and stand in ``signoff/pending``. Every figure here
is from the schematic. Figures of the current design come from
``signoff sim signoff/cedstore.toml BENCH --corner C`` with the testbench and
corner named in the entry, or from the sign-off run of ``make test``. Figures
of a circuit as it stood before its fix come from the same testbenches run on
that earlier netlist, or, where so said, from a copy of a testbench with a
block given its own supply or probe. Those earlier runs are not kept.

1. Bias reference and oscillator
================================

1.1 Start-up device stalled
   The first start-up device, a pfet from the gate line into nbias with its
   well on the rail, was turned off part way by body effect. Start-up took
   1-2 ms at tt and did not finish at ss_cold. Tying its well to its source
   still left 5 ms at ss_cold, because the 200 fF gate line was discharged by
   a picoamp mirror. The start-up is now a sense node coupled to the rail by a
   small MIM, which lifts nbias and pulls down both gate and drain lines of
   the self-cascode while it is high. Pulling only the gate line left a false
   state at ff_hot with 37 nA in the core. The reference now settles in 40-50
   us at every corner and follows a 10 ms rail ramp.

1.2 Ring duty cycle and DC stall
   A ring starved on its pull-down side only ran at 9 % duty. Both sides are
   now starved, the pull-up through a pbias mirror inside the oscillator,
   giving 47 %. With 0.42/0.5 inner devices the stage gain was below 2 and the
   ring decayed to a DC point at 0.62 V. The inner devices are now L = 1.5 um.
   Note that the ring still has an unstable DC equilibrium, so a testbench
   that starts from an operating point with en high must ramp the rail or
   kick the ring.

1.3 Regeneration crowbar
   Plain stacked inverters after the low-swing core drew about 28 nA of
   crowbar current on the slow ring edge. A starved first stage followed by a
   thick-oxide stage cut it to under 1 nA.

1.4 Ring held at its balance point by a coarse time step
   With en high through a 50 us rail ramp, the ring at ff_hot stayed with
   clk high in the whole-circuit testbenches. A copy of the osc testbench
   with en following the rail showed why. At a 1 us or 2 us maximum step the
   ring nodes settled near 0.82-0.85 V and swung only 0.35 V peak to peak,
   and a 5 mV or 20 mV dip on en did not move them off that state. The same
   deck at 500 ns and 100 ns started at full swing and ran at 14.66 kHz and
   14.67 kHz, as the ring does when en rises after the ramp. The state is
   therefore the integrator's at a step near the ring's edge time, not a
   state of the circuit, and no change was made to the ring. The osc
   testbench runs at 200 ns and now has a case with en high through the fast
   ramp (row osc_start_en_high), with a 5 mV dip on en that stands in for the
   device noise that a transient leaves out. The whole-circuit testbenches
   raise test_en after a slow rail ramp, so that the ring starts from its
   parked state, as it does in a burst. Once running, the ring gives the same
   frequency at a 1 us step (14.65 kHz at ff_hot) as at 200 ns.

2. Drivers
==========

2.1 Delay stack switched every cycle
   The break-before-make delay first had its stacked pfets gated by the phase,
   which switched about 200 fF a phase and cost about 7 nA. The stack gates
   are now on vss with a separate switch at the rail end.

2.2 Burst started on p2
   Setting the p2 enable latch from the delayed p1 kept it set through a
   short drop of en at ss_cold, so the next burst led with p2. At ss_cold the
   set input also raced the inverted clock and let a p2 glitch through ahead
   of the first p1. The latch is now set from the undelayed p1 request gated
   by the inverted clock, and every burst of the drv testbench starts on p1.

2.3 Driver current read at too coarse a step
   The drivers seemed to draw 10.4 nA after a rail ramp and 2.8 nA from an
   operating point, which pointed at a node of the release delay resting
   between the rails after a ramp. With the drivers on a supply of their own
   in a copy of the drv testbench at tt, they drew 8.4 nA after the 10 us
   ramp and 8.9 nA with the rail at 1.6 V from the start, and between edges
   no driver node stayed between the rails except the inner nodes of the
   delay stacks, which carry no current. All of the 0.43 pC that the drivers
   take in a clock period flows within 7 us of a clock edge. The low figure
   came from the overhead testbench, whose 1 us step missed most of that
   charge. A copy of it with the drivers on their own supply read the
   figures below at tt, so the overhead testbench now runs at a 100 ns step.

   ============  ================  =============
   Maximum step  Drivers           Whole rail
   ============  ================  =============
   1 us          2.75 nA           13.3 nA
   200 ns        13.3 nA           25.0 nA
   100 ns        11.0 nA           22.5 nA
   50 ns         10.6 nA           22.1 nA
   ============  ================  =============

2.4 Driver current over its share (open)
   At tt and 20.35 kHz the drivers draw 9.2 nA against the 6 nA share of the
   overhead budget (copy of the drv testbench at 25 ns, drivers on their own
   supply). Before the changes of 2.6 and 2.8 they drew 8.8 nA, and the
   charge of one clock period, from the same copy at a 10 ns step, split as
   follows.

   =============================================  ==========
   Part                                           Charge
   =============================================  ==========
   release delays (MIM and stack, both phases)    0.233 pC
   buffers up to the final gate drivers           0.088 pC
   non-overlap gates                              0.043 pC
   output stages (unloaded)                       0.038 pC
   delay inverters                                0.016 pC
   clock and enable inverters                     0.012 pC
   total                                          0.432 pC
   =============================================  ==========

   The overhead row is met (21.7 nA of 40 nA at tt). Each release delay
   charges its 32 fF MIM and the channels of its stack to the rail once a
   period and dumps the charge to vss. A delay of 1-2 us from a
   strong-inversion device at nanoamps needs a channel comparable in charge
   with the timing capacitor, so the delays can only become much cheaper
   with a reference current (2.5).

2.5 Break-before-make gap across corners (open)
   The gap (drv testbench at 50 ns, drivers unloaded) is 1.24 us at tt,
   3.25 us at ss_cold and 0.65 us at ff_hot, against 1-2 us. At 25 ns it is
   1.23 us, 3.26 us and 0.67 us. It is set by the stack of thick-oxide pfets
   that charges the delay node to the threshold of an inverter. From ss_cold to ff_hot the stack's current grows 5.9 times
   (0.42/4 um at full gate drive), so the gap spreads 5 times where the
   window allows 2. Among the kit's devices at the same gate drive, only
   the thin-oxide nfets (2.3 times) would track closely enough, and their
   current at 1-2 us needs a channel of several picofarads. Three attempts
   were simulated in copies of the drv testbench at its former 100 ns step,
   at which the present drivers read 1.04 us, 2.48 us and 0.56 us.

   ==============================================  =======  ========  =======  ========
   Attempt                                         tt       ss_cold   ff_hot   Drivers
   ==============================================  =======  ========  =======  ========
   switch moved to the delay node, stack at rail   0.36 us  1.41 us   none     7.3 nA
   MIM removed, stack of four or of six            none     0.23 us   none     8.9 nA
   thin-oxide nfet in the delay inverter           0.86 us  1.87 us   0.61 us  8.7 nA
   ==============================================  =======  ========  =======  ========

   With the switch at the delay node, the charge held in the stack's
   channel reaches the delay node at once, and without the MIM the delay
   node reaches the threshold within a few hundred nanoseconds. The
   thin-oxide nfet moves the threshold with the pfet stack, which narrows
   the spread to 3.1 times, and at ss_cold it let a burst start on p2.
   "none" means that no gap was found (p2 rose before p1 had fallen). A
   delay current taken from the bias reference (about 1 nA within about
   30 %) into a timing node of about 10 fF would give a gap set by that
   current and the rail, with about 15 fC a phase. That needs nbias as a
   port of the drivers and of the core, which is a change of the
   architecture and is not made here.

2.6 Double phase edge at the start of a phase
   In the extracted core, each phase rose, fell back after about 130 ns and
   rose again 250 ns later, at a 200 ns step and at 20 ns alike. The delay
   inverter's output falls slowly, so the non-overlap gate was still near its
   threshold when the phase edge stepped the rail down, and the gate fell
   back. Once a phase request has risen, its own first buffer node now
   bypasses and disarms the release input (xpx1h, xnx1h and the same for
   phase 2), so the request holds until the clock or enable ends it.

2.7 First-phase latch reset in coarse start-up runs
   In the startup testbench at tt, the first-phase latch (q, qb) fell while
   run was high, a few microseconds after clk rose, so p2 was held off and p1
   rose again at the next clock. This happened at a 1 us step with the
   trapezoidal and with the gear method and at a 200 ns step. In the 200 ns
   run, q fell within one step as the delay inverter's output fell, with no
   input of the latch crossing its threshold, while the node between the two
   set nfets stood at 3.75 V on a 1.70 V rail and several nodes alternated
   from step to step. The same extracted core on a rail fed through 20 kOhm
   held the latch through every clock period at 200 ns and at 20 ns. The
   reset is taken as an artifact of the coarse step, and the latch is
   not changed for it. With the hold of 2.6 and the set of 2.8, the startup
   testbench shows alternating phases at 500 ns and at 250 ns (5.12).

2.8 p2 glitch ahead of the first p1
   With the hold of 2.6, the drv testbench at a 50 ns step let a 19 ns p2
   pulse through ahead of the first p1 at ss_cold, on a restart while clk
   was high. The latch was set by x1 and clkb as clk fell, and x1 rose while
   clkb was still low enough for the non-overlap gate of p2 to conduct. The
   latch is now set by b1, two gates after x1, and every burst starts on p1
   at every corner at 50 ns and at 25 ns.

2.9 Start-up burst without its first p2 at ff_hot (open)
   In the sign-off run of the merged circuit (extracted core, startup at
   500 ns, ff_hot) the burst at 8.93 ms ran p1, p1, p2, p1, its first p2
   missing, so phases_alternate read 0. The same deck with eight driver nodes
   (clk, clkb, enb, q, qb, b1, x2, f1) added to its saved vectors ran to burst
   times up to 30 us apart from the sign-off run and alternated in all seven
   bursts, with the first-phase latch set early in each. The miss is
   therefore not yet traced to the circuit or to the integrator, and the row
   stands in the pending list with its figure.

3. Comparators, detector and limit
==================================

3.1 Simulator gmin skewed the dividers
   The default gmin of ngspice (1e-12 S across every junction) was comparable
   with the divider currents and moved VH to 1.65 V. Every testbench that
   holds the detector or the limit sets gmin to 1e-15 S or lower.

3.2 Detector capacitive path in the wrong ratio
   The MIM path beside the rail divider was first sized in proportion to the
   element count, so on a fast rail move the taps jumped the wrong way. Each
   tap now has its own MIM divider in the inverse ratio, with trim capacitors
   to the rail that cancel about 0.2 pF of gate, well and comparator load.

3.3 Single-stage comparator too slow
   The comparator's high-impedance node had to swing about 1 V and took about
   2 ms on the slow threshold ramp, which put VH 65 mV high. A gain stage now
   sits ahead of the Schmitt output.

3.4 Comparator output glitch at power-up
   The output followed the rail to about 0.7 V while the rail rose through
   0.5-0.8 V, because the native devices conduct first. The pair polarity was
   reversed, an output inverter added, and the gain pfet made high-threshold,
   so the output stays under 70 mV during a rail ramp at every corner.

3.5 Limit divider of high-voltage pfets carried femtoamps
   With 37 pfet_g5v0d10v5 elements at 0.27 V each the stack carried a few
   femtoamps, below the leakage of its own n-wells, so the tap would sag on
   silicon. The elements are now low-threshold 1.8 V pfets, each in its own
   well on its top node, so no device sees more than the element voltage.
   Their size is now set by the leakage at ss and 70 C (3.19).

3.6 Limit tap lagged the store
   The well capacitance of each stack node gave the picoamp stack a lag of
   many milliseconds, and a MIM tap divider alone did not cure it because the
   lower elements pulled the tap toward the lagging stack. A feed network of
   MIMs now supplies each stack node its share of the ramp current, and the
   VLIM readings at 2.5 V/s and 25 V/s agree within 15 mV at every corner.
   The network was first sized for a flat 21 fF of well load on every node and
   150 fF at the comparator input. Probed from the kit models, the wells load
   24 fF at node 1 falling to 12 fF at node 36, and the comparator 60 fF, so
   the tap moved 7.6 % too far on a store change and the trip depended on
   where the store came from (87 mV at tt in the history case of the lim
   testbench). The feeds are now sized from those loads (3.15, 3.19).

3.7 VLIM high at ff_hot
   With the limit wells modelled by the kit's deep n-well diode, their leakage
   was about 30 % of the stack current at ff_hot and raised VLIM to 9.76 V,
   over the 9.5 V that keeps the last pump node under its rating. The kit's
   n-well diode, now inside the cell, leaks far less, and VLIM at ff_hot is
   9.25 V.

3.8 Detector release too slow on a rail step
   Each pump edge steps the 100 pF rail down by 0.3-0.47 V, and the detector
   must release before the next edge, half a clock period later. The first
   comparator took about 30 us at tt and 130 us at ss_cold, so bursts carried
   two or three edges and the rail fell to 1.08 V at tt in the startup
   testbench. The comparator now has a tail kick, a MIM from the rail that
   drives a burst of tail current when the rail steps down, and a pull-down on
   the gain node fed the same way and armed only while the output is high.
   The release after a step to 1.45 V takes 3.4 us at tt, 9.4 us at ss_cold
   and 1.7 us at ff_hot.

3.9 Kick path biased toward release
   With the x node resting on the tail, the kick starved the inp side, and
   steps ending 40-70 mV above VL released too. A native clamp now holds x
   while the output is high. A pull-down on the gain node gated by x overlapped
   the gain pfet on a slow rise, left the gain node at mid-rail with about
   5 uA through the Schmitt, and moved VH to 1.825 V. Arming the pull-down by
   the output fixed both that and the same fault of an unarmed coupled sink.
   Without resets while the output is low, rail sag during a slow set charged
   the kick nodes and the output toggled as it rose, so VL wandered by up to
   90 mV with trivial netlist changes. Reset devices gated by the Schmitt's
   inner node fixed it.

3.10 Release rebound after a deep step
   In the startup testbench at ss_cold, rail_hi fell after a rail step and
   rose again 0.2 us later, then stayed high with the rail at 1.35 V until the
   slow path released it about 90 us later. The kick had pulled the output
   low while the x node was still near its clamp, so the gain pfet lifted the
   gain node again as soon as the pull-down disarmed. A 20 fF MIM from x to
   the Schmitt's inner node now lifts x by about 0.5 V when the output falls,
   which holds the gain pfet off until the input stage has caught up, and a
   kick capacitor doubled to 1.6 pF wins back the release time. A 40 fF
   capacitor fixed the rebound too but slowed the release to 30 us at
   ss_cold. The det testbench counts rebounds after a step to 1.30 V.

3.11 Detector asserted by a fast power-up at ss_cold
   A rail ramped from 0 to 1.6 V in 50 us left rail_hi asserted at ss_cold,
   although the rail never reached VH, so the static current of the efficiency
   testbench included a running pump (1.45 uA). The efficiency testbench now
   ramps the rail in 1 ms, as a harvester does. With the rail decoupling now
   in the core, a copy of the efficiency testbench with the 50 us ramp at
   ss_cold and a 1.6 V rail keeps rail_hi released throughout, both with the
   comparator as it stood before 3.13 and with the present one (static
   current 3.5 nA and 3.8 nA), so the case no longer shows there. The det
   testbench now ramps a second detector on its own rail from 0 to 1.6 V in
   50 us and counts any assertion (row det_power_up). None is seen at tt,
   ss_cold or ff_hot. That detector alone stayed released with the earlier
   comparator as well, so the row guards the block and does not reproduce
   the whole-circuit case.

3.12 Rail slopes and the comparator delay budget
   The detector sees the rail move far faster than the 20 mV/ms of the
   threshold ramps. Near VH the harvester's 300 nA, less about 90 nA into its
   20 MOhm shunt, lifts the bare 100 pF rail at about 2 V/ms. With the 340 pF
   of decoupling in the core the rise is nearer 0.5 V/ms, so 2 V/ms is the
   harder case. In a burst one pump edge into an empty store draws up to
   45 pC, which steps the 440 pF rail by about 100 mV. Edges come every half
   clock period, 12.5 us at the 40 kHz top of the clock range, so a burst
   pulls the rail down at up to 8.2 V/ms, or 7.5 V/ms with the harvester's
   current added back. The det testbench rises at 2 V/ms through VH and falls
   at 10 V/ms through VL, and the rows vh_fast and vl_fast hold both readings
   to the specification's windows at every corner.

   The comparator delay moves VH up by the rise rate times the delay and VL
   down by the fall rate times the delay. The slowest slow-ramp readings at
   the corners leave 80 mV under the top of the VH window and 43 mV over the
   bottom of the VL window. Mismatch takes about 52 mV and 42 mV of those at
   three sigma (det with 30 samples at tt), so the delay is budgeted as
   follows.

   .. list-table::
      :header-rows: 1

      * - Edge
        - Slope
        - Margin at the corners
        - Delay budget
        - Delay budget with mismatch
      * - rising through VH
        - 2 V/ms
        - 80 mV
        - 40 us
        - 14 us
      * - falling through VL
        - 10 V/ms
        - 43 mV
        - 4.3 us
        - 0.1 us

   The falling budget with mismatch is not met, and no row claims it. The
   rows vh_fast and vl_fast are set at the corners only. At ff_hot the fall
   takes 4.8 us, the tap's own lag included, and vl_fast misses there
   (3.13). In 30 mismatch samples at tt
   (``signoff sim signoff/cedstore.toml det --corner tt``) vh_fast lies in
   1.737-1.804 V and vl_fast in 1.439-1.498 V, with samples 26, 8 and 10
   below 1.45 V (1.439 V, 1.4498 V and 1.4498 V). The slow readings there are
   VH 1.732-1.796 V and VL 1.458-1.518 V, with no rebound and no assertion
   of the power-up detector.

3.13 Thresholds moved by a fast rail
   The first comparator read VH at 1.857 V at tt on the 2 V/ms rise, and at
   ss_cold rail_hi rose only after the rail had stopped at 1.90 V. On the
   10 V/ms fall it read VL at 1.425 V at tt, 1.444 V at ss_cold and 1.417 V
   at ff_hot. On the rise x must fall about 0.8 V from the rail before the
   gain device turns on, and it follows the rising rail through its own
   capacitance, while the zero-VGS tail carries under 0.3 nA at ss_cold. On
   the fall x must climb from its clamp to the gain device's turn-off, and
   the 1.6 pF kick left that to 6-8 us. The comparator now has a rail-rise
   kick, a 5 pF MIM into a native diode whose native mirror adds the
   capacitor's current to the tail, about 10 nA at 2 V/ms. The fall kick and
   the armed pull-down of the gain node each have 5 pF, the regenerative
   capacitor is 10 fF and the native clamp is four units wide. The figures are below,
   from ``signoff sim signoff/cedstore.toml det --corner C`` at a 1 us step
   and from a copy of the testbench at 0.5 us. The rise kick's mirror adds
   one tail unit at rest, and the comparator draws 3.5 nA at tt (cmp
   testbench), against 2.4 nA before and the 4 nA share of the limit
   comparator. The overhead testbench reads 15.7 nA at tt. The startup
   testbench on the schematic core (``signoff sim signoff/cedstore.toml
   startup --corner C --schematic``) first enables the pump at 3.37 ms,
   3.43 ms and 4.05 ms at tt, ss_cold and ff_hot, completes 11, 10 and 7
   bursts and keeps the rail above 1.433 V, 1.415 V and 1.418 V, where the
   rail fell to 1.176 V at ff_hot before. It has not been rerun on the
   extracted core or at half its step.

   .. list-table::
      :header-rows: 1

      * - Corner
        - VH
        - vh_fast (0.5 us)
        - VL
        - vl_fast (0.5 us)
        - delay on the fall
      * - tt
        - 1.770 V
        - 1.777 V (1.779 V)
        - 1.493 V
        - 1.473 V (1.473 V)
        - 2.0 us
      * - ss_cold
        - 1.757 V
        - 1.784 V (1.784 V)
        - 1.500 V
        - 1.477 V (1.476 V)
        - 2.2 us
      * - ff_hot
        - 1.769 V
        - 1.767 V (1.767 V)
        - 1.498 V
        - 1.4498 V (1.448 V)
        - 4.8 us

   VL on the fall misses the window at ff_hot by 0.2 mV, and 2 mV at the half
   step, so vl_fast stands in the pending list. A 4/1 clamp read 1.454 V
   there, but it held x at 0.52 V and the comparator no longer switched at a
   1.3 V rail (cmp testbench at tt), so the 4/4 clamp was kept. The burst
   estimate above is 8.2 V/ms, and the testbench's 10 V/ms is kept as it
   stands. At ff_hot the tap itself lags the falling rail by about 9 mV, because at
   the low capacitor corner the fixed gate and well loads on tap 7 weigh more
   against its MIM divider. A larger trim capacitor moved tt and ss_cold and
   left ff_hot within 1 mV, so it was not kept. With a low-threshold diode in
   the rise kick the node rested below vss after a slow fall and the first
   0.3 V of a rise gave no kick, and the native pair has no such dead band.
   With the rise kick in place the slow VH rose from 1.763 V to 1.791 V at tt
   until the stall of 3.14 was cured.

3.14 Comparator held at VH by its own crowbar
   With the gain node part way up, the Schmitt's lower nfet and its 0.42/1
   feedback nfet drew 1-3.5 uA from the rail. Through the 10 kOhm of the det
   testbench that dipped the rail by 14-35 mV, the tap fell back under vref
   and the comparator sat at its threshold with the gain node at mid-rail for
   0.3 ms at tt in the first cut and for more than 1 ms with the rise kick,
   while the source rose by a further 30 mV. On a harvester rail the same
   current would exceed the harvester's own. The feedback nfet is now 0.42/8,
   and the slow VH is 1.770 V at tt, 1.757 V at ss_cold and 1.769 V at
   ff_hot.

3.15 First trip after a charge from empty
   The feeds of the limit divider were sized from the well junctions'
   capacitance at the bias of a 9.25 V store. A junction charged from 0 V
   takes 8 % (node 1) to 29 % (node 36) more charge than that capacitance
   gives, so after a charge from empty the tap lags and the first trip comes
   late. The lim testbench now ramps the store from 0 V to 0.25 V past the
   slow-ramp trip in 0.2 s, the pace of the pump into an empty 100 pF store,
   and prints the first trip less the slow-ramp trip (row first_trip, within
   50 mV). With the feeds for the capacitance it read 183 mV at tt.

   Each junction load was then counted part of the way from its capacitance
   to its charge over its bias, and the feeds resized. The table gives the
   first-trip error and the history figure for each fraction, from copies of
   the lim testbench at gmin 1e-18 S (3.16). The tt figures at the fractions
   0 and 0.5 are at 1e-16 S, which moves them by under 5 mV.

   .. list-table::
      :header-rows: 1

      * - Fraction
        - first trip, tt
        - first trip, ss_cold
        - history, tt
        - history, ss_cold
      * - 0 (capacitance)
        - 183 mV
        - not read
        - 4.9 mV
        - not read
      * - 0.25
        - 126 mV
        - 183 mV
        - 9.3 mV
        - 76 mV
      * - 0.4 (now)
        - 97 mV
        - 123 mV
        - 15.9 mV
        - 45 mV
      * - 0.5
        - 74 mV
        - not read
        - 20.2 mV
        - not read
      * - 1 (charge)
        - -40 mV
        - -81 mV
        - 45 mV
        - 57 mV

   The first trip meets 50 mV at tt only above a fraction of about 0.6,
   where the trip after a 0.5 V move near the limit shifts by more than the
   20 mV of the limit_history row, which tt meets today. No sizing of linear
   feeds meets both rows, because the same MIMs must serve a small move about
   9.25 V and a charge from 0 V, and the junctions differ between the two.
   The 40 % is about the most that kept the history at tt under 20 mV with
   the 2.1 pF tap network of the time. With the 16.6 pF network of 3.19,
   which holds the tap to node 20, feeds 15 % above the 40 % sizing meet both
   rows at tt, ss_cold and ff_hot.

3.16 Simulator gmin at ss_cold
   At ss_cold the limit stack carries 0.4 pA at a 10 V store, while gmin at
   1e-16 S puts up to 0.9 pA across each well junction. In copies of the lim
   testbench at ss_cold VLIM read 9.390 V at 1e-16 S, 9.194 V at 1e-17 S and
   9.207 V at 1e-18 S, and the first-trip figure moved from -5 mV to 183 mV.
   At tt, where the stack carries 27 pA, the figures moved by under 5 mV. The
   lim testbench now runs at 1e-18 S. The earlier ss_cold figures of 3.6 and
   5.6 were read at 1e-16 S. The history figure at ss_cold also moves with
   the time step (31 mV at the testbench's steps and 44 mV at half of each),
   so it is known to about 15 mV there. With the comparator's clamp at 4/1
   it read 31 mV, and with the present 4/4 clamp 45 mV.

3.17 Limit over mismatch at ss_cold
   The limit was run once at ss_cold with 30 mismatch samples at fixed seeds
   (``signoff sim signoff/cedstore.toml lim --corner ss_cold --samples 30``),
   outside CI, with the feeds of 3.15 and gmin at 1e-18 S. The table gives
   the spread.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Nominal
        - Samples
        - Sigma
      * - VLIM
        - 9.203 V
        - 9.031-9.328 V
        - 61 mV
      * - first trip less VLIM
        - 123 mV
        - -3 to 250 mV
        - 53 mV
      * - history
        - 45 mV
        - 22-85 mV
        - 12 mV
      * - divider current
        - 0.41 pA
        - 0.40-0.45 pA
        - 0.01 pA

   The highest VLIM is sample 20 at 9.328 V, which keeps the store limit
   under the 9.5 V of the vlim_rated_mc row by 172 mV. Its first trip after a
   charge from empty is 9.391 V, the highest of the run. The lowest VLIM is
   sample 8 at 9.031 V, 31 mV inside the specification's window. Its trip
   from empty came only at the end of the ramp, 0.25 V past its slow-ramp
   trip, so that figure is a lower bound.

3.18 Comparator loads after the flow
   The det, lim and cmp testbenches loaded each comparator with the
   sky130_fd_sc_hd__nor2_1 input of the hand-made logic. The flow's netlist
   presents rail_hi to an o21ai_2 and full to an inv_1, so the testbenches
   now load with those gates, biased as in operation (test_en low, full
   low), and tests/test_bench_loads.py fails when the two part. Loading with
   the whole cedstore_ctrl instead doubled the det run (128 s against 53 s
   at tt), with nothing more on either net. With the new loads
   (``signoff sim signoff/cedstore.toml det`` and ``lim``, schematic) det
   read vl_fast 1.4738 V at tt and 1.4483 V at ff_hot (1.4734 V and
   1.4498 V before), and lim read limit_history 16.1 mV at tt and 41.3 mV
   at ss_cold, first_trip 97.5 mV and 128.3 mV (15.9, 45.2, 97.5 and
   122.9 mV before). cmp was not rerun, as no row uses it.

3.19 Last pump node over its rating at ss and 70 C
   At ss and 70 C the limit's stack carried 23 pA at a 10 V store, 31 times
   less than at ff_hot, while each of its 36 well junctions leaks 0.13 pA
   there. The junctions took about a fifth of the stack current before it
   reached the tap, so the slow-ramp trip read 9.533 V. During a 0.2 s fill
   from empty they also drained the MIM feeds of the middle nodes, which at
   node 10 carry less than twice the leakage, and the stack dragged the tap
   after those nodes. The first trip after the fill came at 9.945 V (lim at
   ss_cold and 70 C, schematic), and the whole circuit started from that
   state at the 1.9 V limiter rail lifted the last pump node to 10.580 V
   (ratings_empty, extracted core), against its 10.5 V rating. The lim
   testbench had run at ss only at 0 C, and the ratings testbench starts the
   divider at its settled ratio.

   ratings_empty now fills the limit alone from 0 V at 49 V/s, reads every
   divider node where full first rises, and starts the ratings testbench from
   that store level and divider state. Three changes were made in turn and
   kept, each run in lim at tt, ss_cold, ff_hot and ss_cold at 70 C and in
   ratings_empty at ss_cold, 70 C and 1.9 V. The table gives the figures
   after each (first trip is after the fill; history and first trip at tt
   and ss_cold are the rows limit_history and first_trip).

   .. list-table::
      :header-rows: 1

      * - Change
        - ss 70 C slow ramp
        - ss 70 C first trip
        - last pump node
        - tt history, first trip
        - ss_cold history, first trip
      * - none
        - 9.533 V
        - 9.945 V
        - 10.580 V
        - 16.1 mV, 97.5 mV
        - 41.3 mV, 124.6 mV
      * - tap network 2.1 to 16.6 pF, devices 8 to 6.4 um long (0.90 nA at
          ff_hot)
        - 9.515 V
        - 9.604 V
        - 10.364 V
        - 5.5 mV, 78.5 mV
        - 23.7 mV, 84.7 mV
      * - devices 0.6 um wide and 8.85 um long, wells 110 um2
        - 9.439 V
        - 9.626 V
        - 10.389 V
        - 6.0 mV, 83.9 mV
        - 26.7 mV, 89.3 mV
      * - feeds 15 % larger
        - 9.437 V
        - 9.546 V
        - 10.366 V
        - 17.7 mV, -7.5 mV
        - 14.3 mV, 42.0 mV

   The wider devices help because the ff/ss spread of the stack current at
   70 C is 20 at 0.6 um against 35 at 0.42 um, so the same 0.905 nA at
   ff_hot leaves 45 pA at ss and 70 C, while the wells grow by about 37 %.
   On the second change, tap networks of 25 pF and 33 pF lowered the first
   trip at ss and 70 C to 9.572 V and 9.509 V but left the history trips at ss_cold unread, and
   feeds 25 % larger put the first trip at tt 77 mV early. Neither was kept.
   VLIM over 30 samples at tt is now 9.093-9.352 V (sigma 54 mV).

   The first trip at ss and 70 C stays 46 mV over the 9.5 V of the rated
   limit (first_trip_hot, pending). ratings_empty at 1.9 V reads 10.366 V at
   ss and 70 C, 10.161 V and 10.083 V at ss and 0 C and 27 C, and at most
   10.107 V at tt and ff at 0, 27 and 70 C. At ss, 70 C and low passives (sweeps/crossings.toml,
   ss_cold_low_passives) it fails: the fill leaves the first trip at 9.795 V
   and the last pump node reaches 10.609 V, with 4.905 V on a MIM. There the
   MIM is 11 % under nominal and the well junctions 13 % over, so the feeds
   of the middle nodes fall about a quarter short, and lim at 0 C there reads
   history 105.5 mV and the first trip 226 mV late. Ballast of 300 fF at
   nodes 3 to 6 with its feeds did not move that first trip. Both cases are
   pending (crossing_ratings_low_passives, crossing_lim_low_passives).

   The feeds now add about 3 pF to the store, and the start-up bursts moved.
   In the sign-off run of fc50e46 a run pulse with no phase edge, which the
   burst registers gave with rail_hi and full both low, fell among the first
   three bursts at ff_hot (startup_rise -0.84 mV), and a burst at tt skipped
   one p2 (phases_alternate 0). Both rows held before and are pending. The
   overhead testbench at tt reads 25.9 nA against 25.0 nA with the earlier
   limit (24.955 nA in the same testbench at that revision's limit), which is
   not yet traced.

3.20 Leakage compensation at the tap not usable
   Before 3.19, a current into the tap matched to the well leakage was tried
   in copies of the lim testbench, because it cancels the leakage's effect on
   the ratio at every stack current. Three forms failed. The kit's p+ to
   n-well diodes (diode_pd2nw_05v5, and pw2dn alike) carry a series
   resistance that makes ngspice's roundoff about 0.2 uA at an anode off
   ground, so the tap collapsed to 0 V. A high-voltage pfet mirror from the
   store leaked 0.30 nA at tt with 8 V from gate to drain, far above the
   picoamps it was to mirror. An ideal current source of 17 wells' leakage
   into the tap, standing in for a mirror from the rail, put VLIM at 9.268 V
   at ss and 70 C, but with the store empty it lifted the tap to 0.69 V at
   ss_cold, above vref, so full would hold the pump off from empty. None is
   in the design.

4. Pump
=======

4.1 Top node over its rating
   With an 8/1 output diode and a 12 pF last capacitor the top stage node
   reached 10.68 V at ff_hot with the store at 9.6 V and a 40 kHz clock, from
   the transfer ripple plus the diode drop at 180 nA. A 40/0.5 output diode
   and a 24 pF last pair bring it to 10.35 V.

4.2 Halved flying capacitors (reverted)
   Halving every flying capacitor (4 pF, pairs of 8 pF) halves the charge of
   each edge, and so the rail step, and raised the efficiency at tt from
   16.5 % to 19.6 % with 37.6 nA still delivered at 7 V at ss_cold. The
   startup testbench from an empty store then stopped at tt with a time step
   too small at the well of stage 18, with and without a 2 fF strap load on
   the wells and with gear integration. The flying capacitors are back at
   8 pF, with which every testbench runs.

4.3 Well diodes of zero area
   The pump's n-well diodes were first written with area in square metres,
   but the kit sets ``.option scale=1u``, so they modelled nothing. They are now
   in square micrometres and perimeter in micrometres.

4.4 Eighteen stages where thirteen serve
   The first pump had 18 stages. At ss_cold (1.6 V rail, about 12 kHz) it
   gave an open-circuit store of 13.2 V, far above what the store rows need,
   while every stage lowers the efficiency ceiling of 7 V / ((N + 1) x 1.6 V)
   and adds to the charge of one edge. The stage count is now the least for
   which the pump testbench (``signoff sim signoff/cedstore.toml pump``, the
   pump schematic on its own) delivers 20 nA into a 7 V store at ss_cold, the
   efficiency row's operating point, which is harder than the store rows.
   The table gives the figures of 12 and 13 stages, with the 12-stage pump
   regenerated by ``scripts/gen_pump.py`` in a scratch copy.

   ======  ========  ==================  ==================  ===============
   Stages  Corner    Store on 4 nA (V)   Into 7 V (nA)       Into 9 V (nA)
   ======  ========  ==================  ==================  ===============
   12      tt        10.31               45.2                18.0
   12      ss_cold   8.96                19.7                3.6
   13      tt        11.07               51.5                26.2
   13      ss_cold   9.58                24.0                7.7
   13      ff_hot    12.91               125.4               80.6
   ======  ========  ==================  ==================  ===============

   Both counts hold store_v with more than 0.5 V of margin and the 8 V
   stretch at tt, but 12 stages miss the 20 nA at ss_cold, so the pump has
   13. The whole circuit on the extracted core confirms it in the steady
   testbench, where the store limit holds the store at every corner.

5. Testbenches
==============

5.1 Results lost across runs
   Vectors made with ``let`` live in the plot of their own run, so values
   taken in one transient vanished after ``alterparam`` and ``reset``. They are
   kept in control variables (``set``) across runs.

5.2 Stray and stale figures
   A ``meas`` in a control block prints its result as ``name = value``, which
   the sign-off reads as a figure, so intermediate measures are redirected. A
   ``meas avg`` whose window runs past the end of the transient returns 0
   rather than failing, so the decks check that each run reached its end.

5.3 Whole-circuit runs ten times slower than needed
   A 200 ns maximum time step cost about 10 s of CPU a clock cycle on the
   whole circuit. With the step left to the simulator a cycle takes about
   1 s, and the charge integrals of the efficiency testbench still close.

5.4 Too many par() measures
   The ratings testbench first measured every capacitor with ``par()``, and
   ngspice stops after 99 such calls. The extremes are now taken with
   ``vecmax`` and ``vecmin`` inside the control block.

5.5 Clock period unreadable under the limit
   The steady testbench read the clock period from its first run, but with
   the store near VLIM the limit stopped the clock and too few edges came.
   The first run now holds the store at 7 V through a resistor, which is
   opened for the two settling runs.

5.6 Steady starts disagreed by 228 mV
   With a 10 pF store, one pump cycle moves the store about 0.27 V near VLIM,
   and the limit reacts in one or two cycles, so the store cycles by about
   0.5 V. An average over 20 clock periods caught part of a limit cycle, and
   the two starts read 9.10 V and 9.33 V. Each run is now averaged over whole
   limit cycles in its last third. Averaging alone left 79 mV at tt and 151 mV
   at ss_cold, because the limit trip depended on where the store had come
   from (3.6). With the feeds resized and gmin at 1e-16 S, the two starts
   agree within 10 mV at tt, 37 mV at ss_cold and 1 mV at ff_hot.

5.7 Rail current swamped by the rail capacitor
   The rail current was first sensed between the supply and the 100 pF rail
   capacitor. The time-step error of that capacitor moved the average by tens
   of nanoamps from run to run, and once gave a negative overhead. The sense
   source now sits between the rail capacitor and the blocks, and the
   overhead testbench starts from the operating point at full rail, so that
   the picoamp dividers and their MIM paths start settled.

5.8 Clock period read during the rail ramp
   The efficiency testbench read the clock period while the rail was still
   ramping, and the ring runs faster on a lower rail, so the measuring window
   was too short and its last edge was not found. The period is now read
   after the ramp.

5.9 Starting profile off by up to 1.2 V
   A profile linear from rail to store started the inner pump nodes 0.3-1.2 V
   away from their state with both phases low. The profile now starts stage
   1 a diode drop below the rail and the last stage a drop above the store
   less the coupled swing, which matches the pump testbench at tt.

5.10 One parameter for each alterparam
   ``alterparam`` sets only the first ``name=value`` of its line, so the
   divider-current run of the lim testbench kept the ramp's end value and
   measured at about 9.9 V, not 10 V. Each parameter now gets its own line.
   In the same testbench ``$&`` inside an ``if`` block was expanded before the
   block ran and left ``alterparam`` empty, so those runs stand outside any
   ``if`` and take their levels from control variables.

5.11 Ratings read from the initial profile
   The ratings testbench took the highest node and capacitor voltages over
   the whole run, so a run in which the limit never tripped reported the
   maxima of its own starting profile. It also raised test_en through a 50 us
   rail ramp, the case of 1.4. The rail now ramps in 1 ms and test_en follows
   0.2 ms later. The trips of full are counted on the saved points, the
   extremes are read from the first trip on, and the post script prints no
   figure unless the limit tripped at least twice. The 13-stage pump cannot
   reach the limit at ss_cold on its 1.40 V rail, so there the extremes are
   read over the second half of the run, and the post script accepts that
   only where run stayed high and the store fell over that half (125 mV at
   ss_cold), so that the store started above anything the pump holds. Once
   the limit stops the pump, the harvester lifts the rail to its 1.9 V
   limiter, and the pump restarts from there, so the raised-limit rows now
   run at a 1.9 V rail.

5.12 Steady starts on the limit disagreed by 64 mV
   At ss_cold the extracted core ran steady with the start from below
   reading 9.169 V and the start from above 9.104 V, so the post script
   printed no store voltage and store_v failed. Both starts had reached the
   store limit. The start from above cycled on it every 1.9 ms, while the
   start from below had tripped once in its averaging window, its ladder
   still settling. A store that the limit holds is set by the trip, not by
   the pump, so where full trips inside the averaging window of both runs
   the lower average now stands whatever the spread. The spread is still
   printed, and the trip's dependence on history is held by limit_history.
   The 50 mV rule stays for a store that the pump alone sets.

5.13 Fast det sections at a coarse step
   At a 2 us maximum step the 10 V/ms fall of the det testbench moves 20 mV a
   step, and vl_fast moved by up to 31 mV between netlists that differed in
   one device (1.449 V at 2 us and 1.480 V at 1 us at ss_cold). The testbench
   now runs at 1 us, and its figures agree within 1 mV with a copy at 0.5 us.

5.14 Start-up time step
   The startup testbench holds the extracted core and runs 12 ms of the
   whole circuit. Its largest time step is the deck parameter max_step. At
   1 us the burst counts and least rise agreed with 500 ns at every corner,
   but at ss_cold one burst held four p1 edges and two p2 edges, which
   500 ns did not show (circuit with the hold of 2.6 only). The testbench
   therefore runs at 500 ns. The runs below are of the present circuit,
   each started with ``signoff sim signoff/cedstore.toml startup --corner C``
   and ``--at max_step=250n`` for the half step. The CPU time is that of one
   run on one thread.

   =======  =========  ========  ======  =========  ========  =========  ========
   Corner   max_step   Enable    Bursts  Least      Rail      Phases     CPU
                                         rise       minimum   alternate  time
   =======  =========  ========  ======  =========  ========  =========  ========
   tt       500 ns     3.270 ms  10      120.6 mV   1.408 V   1          3.8 min
   tt       250 ns     3.270 ms  10      121.5 mV   1.398 V   1          7.0 min
   ss_cold  500 ns     3.525 ms  7       109.6 mV   1.393 V   1          3.7 min
   ss_cold  250 ns     3.525 ms  8       118.8 mV   1.355 V   1          7.1 min
   ff_hot   500 ns     3.637 ms  8       150.2 mV   1.397 V   1          3.6 min
   ff_hot   250 ns     3.637 ms  9       137.9 mV   1.398 V   1          8.0 min
   =======  =========  ========  ======  =========  ========  =========  ========

   The bursts agree within one and the least rise within 10 % at every
   corner. At 1 us a run took about 2.5 min. Every burst leads with p1. A
   few bursts hold one p2 edge more than their p1 edges (one of ten at tt):
   p2 fell 0.3 us after it rose and rose again 7 us later, near the end of
   the burst with the rail at 1.43 V. This has not been traced (open).

5.15 Efficiency read at too coarse a step
   The efficiency testbench ran at a 1 us step, as long as the pump's phase
   edges. Copies of its tt run (extracted core) at smaller steps read the
   figures below, so the rail charge per period was 11 % high at 1 us and the
   efficiency 2.9 points low. The testbench now runs at 0.5 us, which agrees
   with 0.25 us within 0.5 points. The sign-off run at 0.5 us then read
   24.2 % at tt against 23.6 % for the copy. The two differ only in comments
   and in the extraction run, so about 0.6 points is the spread of runs that
   should agree.

   ========  ===========  ============  ==========
   Step      Rail charge  Store charge  Efficiency
   ========  ===========  ============  ==========
   1 us      1026.4 pC    49.9 pC       20.7 %
   0.5 us    917.3 pC     51.0 pC       23.6 %
   0.25 us   885.7 pC     50.3 pC       24.1 %
   ========  ===========  ============  ==========

   The ratings testbench at ss_cold with the trip raised to 9.5 V and a
   1.9 V rail read a top node of 10.363 V and a MIM voltage of 4.767 V at its
   1 us step, and 10.356 V and 4.767 V in a copy at 0.5 us, so it stays at
   1 us. The steady testbench takes its largest step of the settling runs
   from the deck parameter max_step (1 us). At tt (extracted core) the
   sign-off run read 9.2026 V and 9.2143 V from the low and high starts, and
   ``signoff sim signoff/cedstore.toml steady --corner tt --at max_step=500n``
   read 9.2022 V and 9.2136 V, so steady stays at 1 us. The split testbench
   is an operating point, with no time step.

5.16 Start-up testbench past its time-out
   The whole sign-off run of 8b69a74 in a fresh clone stopped the startup
   testbench at all three corners when it passed the 30 minutes that a run
   may take, because the model testbench's runs shared the eight cores with
   it. The run now ends at 9 ms instead of 12 ms, which still holds at
   least four bursts at every corner (the third ends by 6.8 ms), and the
   time-out is 60 minutes. Its figures up to 9 ms are those of the 12 ms run
   except the burst count, and the lowest rail after the first enable was
   the same at ss_cold (1.367 V, the worst corner). The datasheet's start-up
   plot keeps 12 ms (``--at t_stop=12m``). The same run took 52 minutes for
   the steady testbench at ff_hot and 51 minutes for the model testbench at
   ff_hot against their 60-minute time-outs, which are now 90 minutes.

6. Control and pins
===================

6.1 Test pin without a default
   test_en had no path to either rail inside the IP, so an open pin could
   float near mid-rail, where both NOR inputs of the control logic conduct.
   In a copy of the overhead testbench with the pin open, modelled as
   100 GOhm to mid-rail, and without a pull-down, the rail drew 894 nA at tt
   with the pin at 0.80 V. A zero-VGS native nfet in cedstore_ctrl now sinks
   about 0.5 nA from the pin. The same case reads 8.2 nA with the pin at
   0.2 mV (row overhead_open, at tt).

6.2 Open-pin row read the running pump at ff_hot
   overhead_open first held the rail current with the pin open to 40 nA at
   every corner. At ff_hot the 1.85 V rail is above VH, so the detector runs
   the clock whatever the pin does, and the run read 261 nA with the pin at
   41 uV (192 nA over the 20 periods of the overhead window with the pin
   driven). The current row now stands at tt, where the overhead limit is
   stated, and test_pin_open_low holds the open pin under 0.1 V at every
   corner, which shows that no NOR input sits near its threshold.

6.3 Bursts end on a cut phase
   A burst should end only on a finished phase. In the startup testbench at
   tt (500 ns) every burst ends with p2 high, released 3.2-15.2 us into a
   half period of about 25 us, because that p2 edge is what takes the rail
   below VL. Each phase edge draws up to 12 pC from the rail (a step of up to
   119 mV on 100 pF) as it rises, and the part of that charge which its
   stages have not passed on when p2 falls early is returned to vss. The
   control logic should therefore let the phase in progress run to its end
   after rail_hi is released, and start no new edge after the release. This
   needs a phase-end signal (clk or one from the drivers) at the control
   logic, whose ports do not carry one yet.

6.4 Burst registers left set by the store limit
   The first clocked logic held a released request in two registers, each
   set by the request and cleared by the clock edge of its own sense. full
   stopped run but left both registers as they were, and with the clock
   parked low neither was cleared. When full fell with no request, run rose
   and the pump ran one phase from a rail that the detector had let go. The
   logic testbench found it as 3,450 failures, all in the case of a request
   that leaves while full is high. full now clears both registers
   (sky130_fd_sc_hd__dfbbp_1 and dfbbn_1, set by the request and cleared by
   full), and ctrl_tb reads 0 failures.

6.5 Two asynchronous loads in the flow's front end
   The SystemVerilog front end built into Yosys (read_slang) stops on a
   register with both an asynchronous set and clear ("multiple asynchronous
   loads unsupported"). The flow reads the RTL with the Yosys Verilog front
   end instead, which maps both registers onto the kit's set-and-clear
   flip-flops.

6.6 Power grid on a small die
   With a 30 um core the stock grid stopped with PDN-0185, because a strap
   pair of metal5 at its 13.6 um offset does not fit. The core is now 40 um
   square.

6.7 Logic leakage at the budget
   The first flow netlist buffered every port, built the clock tree of
   clkbuf_8 cells and added a delay cell on full to repair a hold margin.
   The logic is now mapped for area, with no port buffers, clkbuf_1 in the
   clock tree and no dummy clock loads. On the schematic the logic alone
   (testbench ctrl_leak, tt, clock parked, every input low) draws 98.1 pA
   against the 0.1 nA of the overhead budget. The first flow netlist read
   98.5 pA, of which the two flip-flops drew 65 pA, the four clock buffers
   14.5 pA and the resized a211oi_2 10 pA. The flip-flops set the floor, so
   the margin is small and the row ctrl_leakage holds it. The clocked logic
   raised the overhead testbench at tt from 23.8 nA to 25.5 nA, which is its
   switching at about 20 kHz.

6.8 Burst end on the clock (closes 6.3; coarse step open)
   With clk at its ports the logic holds a released request to the clock
   edge that ends the phase in progress. The startup testbench at tt was run
   on the flow's netlist in three ways, each with rail_hi, clk and both
   registers added to its saved vectors. At a 100 ns step, over the first
   6 ms, each of the three bursts ended at the first clock edge after rail_hi
   was released (7.1, 12.0 and 10.1 us after the release), 18.1-22.3 us after
   its last phase rose, and the phase in progress fell with run. No edge
   followed. At the testbench's own 500 ns step and at 250 ns, most bursts
   ended the same way (15.4-25.5 us after the last phase rose at 500 ns), but
   some runs showed both registers set at once with no request: in one time
   step of 0.27 us as clk parked low, or of 8 ns with the clock parked and
   SET_B high at both ends of the step, after which run started a phase on a
   rail below VL (250 ns, 4.36 ms, 27.6 us of p1). The gear method at 500 ns
   did the same at 5.11 ms. The registers' outputs then alternated by about
   0.1 V from one time point to the next. None of this appeared at 100 ns in
   the same interval, so it is taken as the coarse step flipping the kit's
   flip-flops, as 2.7 did to the drivers' latch. The whole 12 ms run at
   100 ns then ended all 11 bursts 15.5-22.5 us after their last phase rose,
   with the phase falling with run, no edge after it and no burst without a
   request. The testbench still runs at 500 ns, where the flip persists
   (pending list, ctrl_coarse_step).

   ==========  ========  ======  ========  ========  =========
   Corner      Step      Bursts  Enable    Least     Rail
                                           rise      minimum
   ==========  ========  ======  ========  ========  =========
   tt          500 ns    10      3.440 ms  119.1 mV  1.376 V
   tt          250 ns    12      3.441 ms  26.2 mV   1.385 V
   tt          100 ns    11      3.441 ms  113.2 mV  1.425 V
   ss_cold     500 ns    11      3.496 ms  104.7 mV  1.382 V
   ff_hot      500 ns    8       4.138 ms  145.1 mV  1.405 V
   ==========  ========  ======  ========  ========  =========

   These are ``signoff sim signoff/cedstore.toml startup --corner C`` (with
   ``--at max_step=250n`` for the half step), extracted core, logic and other
   blocks on the schematic. The 26.2 mV at 250 ns is the extra p1 phase at
   4.36 ms. At ff_hot seven of the eight bursts ended 23.0-28.1 us after
   their last phase rose, and one at 11.31 ms ran a single p1 phase that
   ended with the rail at 1.695 V, below VH, which looks like the same
   flip. Every run read phases_alternate = 1. The rail now falls further
   than with the combinational logic (1.408 V at tt before), because a
   released burst finishes its phase.

6.9 Logic leakage in the parked state after a burst
   A burst released while clk is high ends on the falling edge, which clears
   held_fall and leaves held_rise set, and the clock then parks. ctrl_leak
   had measured only the state with both registers clear (98.0 pA at tt),
   while the state after such a burst drew 100.5 pA against the 0.1 nA
   budget. The testbench now parks the logic in both states at a 10 ns step
   and prints the larger. The registers sampled a constant 0 at their clock
   edges, from two conb_1 tie cells. They now sample the request, which is
   low whenever the clock edge is not overridden by the set, so the
   behaviour is the same and the tie cells are gone. The logic then reads
   98.3 pA clear and 98.4 pA with held_rise set (``signoff sim
   signoff/cedstore.toml ctrl_leak --corner tt``, schematic). A request
   released within the registers' recovery window of a clock edge may
   resolve as still set, so at most one more phase can follow a release
   that meets an edge. Two phases of 33 pC on the 440 pF rail from a VL of
   1.45 V still leave it near 1.29 V, above the 1.2 V floor.

6.10 Start-up testbench at 100 ns
   After the tie cells went (6.9), ``signoff sim signoff/cedstore.toml
   startup`` at its 500 ns step again showed a burst of one p1 edge 20 us
   after the first burst ended at tt (least rise 12.0 mV) and a burst of
   four p1 and two p2 edges at ss_cold (phases_alternate 0), while ff_hot
   alternated. The same testbench with ``--at max_step=100n`` read the
   figures below (extracted core), with every burst led by p1, no burst
   without a request and no burst with more p2 than p1 edges. The
   testbench now runs at 100 ns, about 23 minutes of CPU a corner. At
   ff_hot run rose and fell once within one time step at the end of the
   third burst, with no phase edge, and the post script counts it as a
   burst of no rise (pending list, run_pulse_ff_hot). The 100 ns figures
   have not been compared with 50 ns (pending list, startup_half_step).

   =======  ========  ======  ========  =========  =========
   Corner   Enable    Bursts  Least     Rail       Phases
                              rise      minimum    alternate
   =======  ========  ======  ========  =========  =========
   tt       3.441 ms  11      115.0 mV  1.424 V    1
   ss_cold  3.497 ms  9       109.9 mV  1.367 V    1
   ff_hot   4.138 ms  8       147.5 mV  1.409 V    1
   =======  ========  ======  ========  =========  =========

7. Layout of the core
=====================

7.1 High-voltage to low-voltage well spacing
   Guard-ring groups of the drivers placed 2.5 um apart left a thick-oxide
   well 1.76 um from a thin-oxide one, against the 2.0 um of nwell.8.
   Magic's full rules reported it and the kit's KLayout deck did not. The
   groups are now 3.5 um apart.

7.2 Tip implants of thick nfets
   Two nfet_g5v0d10v5 on one shared guard ring left their tip implants
   0.66 um apart, against the 0.7 um of hvntm.2. Each thick nfet of the
   drivers now has a ring of its own.

7.3 Floating gates of the output diode
   The generator's width is per finger, but the terminal positions were
   first computed from the total width, which left eight fingers of the
   output diode with floating gates. LVS reported 74 pfets against 67. The
   script now uses the finger width.

7.4 No well junction in the extraction
   Magic extracts no n-well to substrate junction, so the pump's estimated
   well diodes had no counterpart in the layout and LVS failed on them. They
   were removed from the schematic with the wire loads. On the schematic at
   ff_hot the leak testbench read 0.0118 nA with them and 0.0044 nA without,
   so the extracted leakage figure leaves out about 7.5 pA of well junction
   leakage.

7.5 Overlap capacitance across every MIM
   Magic adds metal4 to metal3 overlap capacitance (84 aF/um2) across every
   cap_mim_m3_1, for example 341 fF across an 8 pF flying capacitor, about
   4 % of each. In silicon the capacitor plate shields that overlap, so the
   extracted pump is slightly optimistic. There is no layout fix.

7.6 Device cells and the thick-oxide marker
   The generators draw each device at the cell origin, so each is drawn into
   its own cell and placed. The layout is flattened before the GDS is
   written, so that the thick-oxide marker covers whole merged wells.

7.7 Pump nets through the top cell
   The sign-off renames the inner nets of an extracted cell (x1.n becomes
   x1_n) only on paths that start at that cell's own instance. The steady,
   eff and ratings testbenches reach the pump through the top cell
   (xdut.xcore.xpump.s1), which was left as written and stopped ngspice with
   an .ic syntax error. scripts/gen_bench_includes.py now writes those paths
   in the extracted form (xdut.xcore.xpump_s1), and testbenches that hold the
   core at their own top level keep the schematic form.

7.8 Decoupling MIM over its MOS
   The decoupling cell was first planned as a MIM drawn over each MOS
   capacitor. The kit's capm.10 keeps nwell, diffusion, tap, poly, li1 and
   metal1 from under a MIM, and five rows of 20 um fingers with their
   contacts are wider than a 100 um plate. Neither DRC deck of the sign-off
   checks that rule. Each tile now has its MIM beside its MOS, and
   ``make layout`` runs a small KLayout check (layout/mim_clear.drc) that
   fails the build if any of those layers, or metal2, lies under a MIM. It
   reports nothing under the 29 MIMs of the core and caught a metal1 shape
   planted under one.

7.9 Latch-up in the decoupling MOS
   One guard ring around all five rows of fingers left inner diffusion about
   40 um from a tap. Magic's LU.2 (15 um) reported 140 errors, and the
   KLayout deck none. Each row now has its own ring, sharing edges with its
   neighbours.

7.10 Via1 on the generators' contact strips
   Via1 placed straight onto the 0.23 um source, drain and gate strips gave
   4,340 via.5a and via.4a errors in Magic, and the guard-ring body contacts
   also broke m1.6 and via.5a in KLayout. A 0.32 x 0.6 um metal1 landing now
   sits under every such via.

7.11 Via at the end of a tie
   The clk exit via2 sat exactly at the end of its metal3 tie, which broke
   m3.1 and m3.4. The tie now runs 0.2 um past the via.

8. Model
========

8.1 Pump line read before the core had settled
   The pump runs of the model testbench first lasted 5 N^2/pi^2 + 15 clock
   periods, as in the pump testbench. At ss_cold the extracted core held at
   9 V gave -0.12 nA for its first 4 ms and only then rose, to 6.2 nA after
   12 ms, because its ladder starts above its state and near open circuit
   the diodes carry too little to pull it down quickly. The fit refused the
   line. Every pump run now lasts 300 periods, and the testbench fails unless
   the output current over the last ten periods lies within 5 % (or 0.2 nA)
   of that over periods 241-250 and the store within 20 mV.

8.2 Rail capacitance from an AC run
   The core's rail decoupling was first read from a 1 kHz AC run of the
   stopped core. Its operating point failed gmin and source stepping and
   fell back to a transient one. The capacitance is now the rail charge of a
   transient ramp from 1.5 V to 1.75 V, the detector's window, divided by
   0.25 V (355.5 pF at tt).

8.3 Pump runs without their period
   The first pump decks set the clock period with .param alone, so the
   control block had no period, the transient had no stop time, and the
   failed measures printed empty figures. The script found them only after
   every other run had ended. The period is now a .csparam as well, and each
   log must hold its figures as soon as its run ends, or the other runs are
   stopped and the testbench fails.

8.4 Detector load missing from the netlist
   The detector and limit decks load their comparator with the logic's
   sky130_fd_sc_hd__nor2_1, which the sign-off's netlist holds only when
   cedstore_ctrl is among the testbench's cells. model_rail now lists it.

8.5 Model testbench run twice at a corner
   The usable_energy row has no rail of its own, so the sign-off runs the
   model testbench at each corner's own rail as well as at the 1.6 V of the
   model row. The first trial at tt ran both at once, four ngspice runs in
   all. At a rail other than 1.6 V the testbench now characterises the blocks
   and runs the model, and leaves out the transistors' steady state and the
   floating pump. At tt both runs are at 1.6 V and both compare.

8.6 Floating pump slower than its ladder constant (open)
   The model testbench compares the core alone on a floating 10 pF store and
   a 4 nA load with the model's VOC - ROUT x 4 nA. Started from the generic
   profile, the store first fell by about 0.5 V and then rose, and after
   300 periods it was still rising by 60 mV (tt) and 56 mV (ss_cold) over
   the last 50. Started from the last instant of the held 9 V run, it rose
   111 mV over the last 50 periods at ff_hot. Near open circuit the diodes
   carry only the load, so the ladder settles far more slowly than three of
   its small-signal constants. pump_error_mv is printed only for a settled
   run, and none has settled yet.

8.7 Detector load lost with the flow's netlist
   The model testbench's detector and limit decks loaded the comparator
   outputs with the nor2_1 gate of the hand-made logic. Once the flow's
   netlist replaced it, no nor2_1 was among the cells that signoff hands a
   command testbench, and ngspice stopped on an unknown subcircuit at every
   corner of the whole sign-off run of cf3689f, so model, model_vh and
   model_vl gave no value there. The decks now load each output with
   cedstore_ctrl itself, its real next stage.
