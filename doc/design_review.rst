.. ===========================================================================
.. design_review.rst  review findings on the plan and their tests
.. ===========================================================================

=====================================
cedstore design review of the plan
=====================================

1. Method
=========

The plan was reviewed before any circuit was designed, by reviewers given only
the requirements and the plan. They worked concrete cases through it by hand
from the kit's model cards and reported only faults that they could show. A
second reading of the plan by the same method added the cases S1 to S3. Each
entry below gives the failing case, its severity, the fix carried into the
design and the testbench or recorded run that covers it.

2. Findings
===========

The table lists every finding. A testbench named in the last column is one of
the decks in ``benches/``, run by ``signoff run`` at every corner unless the
row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pump ladder settles with a slowest constant of about 0.4 N^2/f,
       and a 100 pF store adds more, so a short steady-state run reports its
       own initial condition (a pump settling at 6.5 V, started at 9.5 V,
       reads 9.2 V).
     - blocks store_v, store_v_tt, model
     - steady uses a 10 pF store, runs twice for three slowest constants from
       profiles 0.5 V below and above the expected store, prints the lower
       average and prints nothing when the two differ by more than 50 mV.
     - steady at every corner
   * - R2
     - A zero-VGS starving device spreads the ring from about 4 kHz
       (ss_cold) to 100 kHz (ff_hot), starving the pump at one end and
       wasting switched charge at the other.
     - blocks efficiency
     - the ring is starved from a self-cascode reference (cedstore_bias); the
       comparators keep zero-VGS tails.
     - osc (freq_khz) at every corner; osc_start at rail ramps of 10 us and
       10 ms
   * - R3
     - A picoamp store divider at ss_cold lags a moving store by about 15 ms,
       so VLIM reads high on a fast ramp and a real store overshoots it.
     - blocks vlim; breaks the MIM rating
     - a MIM divider of the same ratio parallels the MOS stack; lim measures
       VLIM at 2.5 V/s and 25 V/s and prints it only where the two agree
       within 50 mV.
     - lim at every corner and 30 mismatch samples; ratings
   * - R4
     - With VLIM up to 10.0 V the last top plate reaches 10.75-10.9 V and
       each half of the store pair 5.0 V or more.
     - breaks both ratings
     - VLIM set to 9.25 V, a wider output diode and a larger last capacitor,
       pair mid nodes joining two top plates, and the two rating rows.
     - ratings at every corner
   * - R5
     - A leakage testbench of the whole circuit cannot stop the clock at
       ff_hot, where the rail detector runs the pump.
     - blocks leak
     - leak holds cedstore_core with en low and clk parked, measures at the
       pump's store terminal and counts phase edges, which must be zero.
     - leak at ff_hot
   * - R6
     - One edge of an empty pump takes the 100 pF rail from 1.75 V to about
       1.49 V; if a burst starts on the phase that does not lift the last
       capacitor, the store does not rise in that burst.
     - risks startup_rise
     - every burst starts on p1, the phase of the last flying capacitor; the
       comparators, oscillator and logic are shown to work from a 1.2 V rail.
     - startup at every corner (edges, leading phase and store rise per
       burst, rail minimum); drv (first_p1)
   * - R7
     - Comparator offset and tap mismatch, multiplied by 3.5, use the whole
       lower margins of VH and VL before delay is counted.
     - risks vh_mc, vl_mc
     - input offset under 5 mV (3 sigma), tap mismatch under 2.5 mV sigma,
       delay error under 10 mV at ss_cold.
     - det with 30 mismatch samples at tt
   * - R8
     - An overhead testbench with test_en asserted on the whole circuit
       switches the flying capacitors and reads at least 155 nA.
     - blocks overhead as first planned
     - overhead holds bias, osc, drv (wire loads only), det, lim and ctrl,
       with no pump.
     - overhead at tt
   * - R9
     - A 7 V store at 20 nA is not a steady state where the pump is strong,
       so the efficiency depended on an unstated convention, and the plan's
       sum left out the MIM bottom plates.
     - risks efficiency
     - eff holds the store at 7.00 V, integrates rail and store charge over
       whole periods, measures the static current with the clock stopped and
       applies bursts of duty 20 nA over the pump current.
     - eff at every corner; tests/test_measure.py (efficiency arithmetic)
   * - R10
     - The CPU budget assumed 2 ms steady runs, where R1 and R9 need
       hundreds of clock periods.
     - risks the 30-minute CI aim
     - testbench times budgeted from a probe of the pump chain.
     - wall time printed by .ci/run
   * - S1
     - The store-limit divider of 37 pfet_g5v0d10v5 elements at 0.25 V each
       carries femtoamps, as much as the simulator's gmin across each
       junction and less than its own n-well leakage, so the simulated ratio
       looks ideal while on silicon the tap sags and full asserts late.
     - breaks the drain rating
     - the elements are low-threshold 1.8 V pfets (eight 0.42/8 devices in
       series each), every one in its own well on its top node, with the
       kit's n-well diode inside the cell; gmin is 1e-16 S in lim and 1e-15 S
       in every testbench that holds det or lim.
     - lim at every corner and 30 mismatch samples; project rows vlim_rated
       and vlim_rated_mc
   * - S2
     - The rail moves far faster than the 20 mV/ms threshold ramp: each pump
       edge steps the 100 pF rail down by 0.3-0.47 V, and a detector release
       of 30-130 us lets two or three edges through, taking the rail below the
       1.2 V at which the blocks are shown to work.
     - blocks startup_bursts, startup_rise
     - the comparator gets a tail kick and an armed pull-down driven by the
       rail step itself; det prints the thresholds on fast ramps, the release
       time after a step and any rebound; a project row holds the rail
       minimum of the startup testbench at 1.2 V.
     - det (vh_fast, vl_fast, delay_fall_us, release_us); startup; project
       row rail_floor
   * - S3
     - A mismatched part with VLIM near 10.0 V passes vlim_mc and the nominal
       ratings runs while its last pump node reaches about 10.65 V, and the
       ss_cold ratings run at a 1.40 V rail never tests the limit against a
       fast-rising store.
     - breaks the drain rating
     - project rows hold VLIM at 9.5 V at most over corners and 30 mismatch
       samples, and ratings runs again with the trip raised to 9.5 V (vref
       0.5135 V) at a 1.85 V rail at every corner.
     - project rows vlim_rated, vlim_rated_mc, peak_node_raised,
       peak_cap_raised

3. Findings on the first circuit
================================

The first circuit was read from its netlists and from the waveforms of its
sign-off run. The table lists the findings V1 to V13 in the same form as
section 2. Section numbers in the fix column are those of the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At a 1 us step a start-up burst at tt held four p1 edges and no p2
       edge, while 20 ns showed p1 then p2. The drivers' phases also rose,
       fell back after 130 ns and rose again (extracted core, 200 ns and
       20 ns), and at ss_cold a 19 ns p2 pulse led the first p1.
     - false start-up figures; charge lost on every edge
     - hold devices keep a phase request once it has risen (2.6), the
       first-phase latch is set from the first buffer (2.8), startup runs at
       500 ns and agrees with 250 ns (5.14), and its post script prints the
       p2 edges of each burst. A burst should end on a finished phase (6.3),
       which the control logic is to follow.
     - startup (project row phases_alternate); drv (first_phase) at 50 ns;
       the half-step runs of 5.14
   * - V2
     - VH read 1.857 V at tt on the harvester's 2 V/ms rise and not at all
       below 1.90 V at ss_cold, and VL read 1.417-1.444 V on a burst's
       10 V/ms fall.
     - breaks vh and vl on the rail's own slope
     - rail-rise kick into the comparator tail, fall kick and armed
       pull-down at 5 pF, a 4/4 clamp and a long Schmitt feedback device
       (3.12-3.14); the delay is budgeted from the slopes in 3.12.
     - det (project rows vh_fast and vl_fast at every corner); vl_fast at
       ff_hot is 0.2 mV short and pending
   * - V3
     - One pump edge at ff_hot took the rail from 1.768 V to 1.41 V, more
       than the 250 mV window, so most bursts were one or two edges and the
       rail fell to 1.176 V.
     - blocks rail_floor and the 1.2 V floor of the comparators
     - 340 pF of rail decoupling in the core (thick-oxide MOS with MIM
       beside it) and 13 stages in place of 18 (4.4)
     - startup on the extracted core (project row rail_floor)
   * - V4
     - The ratings testbench read its own initial profile where the limit
       never tripped, raised test_en through a 50 us rail ramp, and ran the
       raised-limit case at a 1.85 V rail, while a stopped pump restarts
       from the 1.9 V limiter.
     - false ratings figures; the drain rating untested at the limiter
     - trips counted, extremes read from the first trip or over a falling
       store below the limit, a 1 ms rail ramp before test_en, and the
       raised-limit rows at a 1.9 V rail (5.11)
     - ratings (rows peak_node, peak_cap, peak_node_raised,
       peak_cap_raised) at every corner
   * - V5
     - The limit feeds were sized from the junctions' capacitance at the
       trip, so the first trip after a charge from empty came 183 mV late
       at tt.
     - risks vlim_rated on the first charge
     - feeds sized 40 % of the way from capacitance to charge, the most
       that keeps limit_history at tt under 20 mV (3.15)
     - lim (project row first_trip, pending at 97.5 mV at tt)
   * - V6
     - The mid nodes of the series MIM pairs had no DC path, and every
       testbench preset them at half.
     - a split set by MIM leakage alone could break the MIM rating
     - matched picoamp leakers across each half of every pump pair; the
       store pair's balancing is the user's and is stated in the README
     - split (project row peak_cap_split, 1 TOhm across either half)
   * - V7
     - VLIM at ss_cold was 9.40 V with a mismatch spread that put a high
       sample near 9.54 V, over vlim_rated.
     - breaks the drain rating
     - gmin in lim lowered to 1e-18 S, which had biased every ss_cold
       figure by 180 mV (3.16), and the 30 samples at ss_cold recorded
       (3.17)
     - lim at every corner (vlim_rated); the ss_cold samples of section 4
   * - V8
     - test_en had no on-chip default, and an open pin near mid-rail drew
       894 nA at tt through the NOR.
     - the harvester's 300 nA cannot carry it
     - native nfet pull-down on test_en (6.1)
     - overhead (project rows overhead_open at tt and test_pin_open_low at
       every corner)
   * - V9
     - The drivers drew 10.4 nA after a rail ramp against 2.8 nA from an
       operating point.
     - false overhead figure
     - no node rests between the rails. The 2.8 nA came from a 1 us step
       that missed most of the edge charge, and overhead now runs at 100 ns
       (2.3). The drivers' 9.2 nA stays over their 6 nA share (2.4).
     - overhead at tt; pending row drv_current
   * - V10
     - The ring stalled with clk high at ff_hot when en was high through a
       50 us rail ramp.
     - start-up could hang
     - shown to be the integrator at a step near the ring's edge time, not
       a state of the circuit; osc runs at 200 ns with a 5 mV dip on en
       (1.4)
     - osc (project row osc_start_en_high) at every corner
   * - V11
     - rail_hi stayed asserted at ss_cold after a 50 us ramp that never
       reached VH, and limit_history read 49 mV at ss_cold.
     - false start of the pump; VLIM moves with history
     - the power-up case no longer reproduces with the present comparator
       (3.11); limit_history stays pending at 45.2 mV
     - det (project row det_power_up); lim (limit_history, pending)
   * - V12
     - 18 stages carried far more than the store rows need, at a cost in
       efficiency and edge charge.
     - lowers efficiency; adds to V3
     - 13 stages, the least that delivers 20 nA into 7 V at ss_cold (4.4)
     - pump; steady and eff on the extracted core at every corner
   * - V13
     - At ss and 70 C a fill from empty left the trip at 9.94 V and the
       last pump node at 10.58 V.
     - breaks the drain rating
     - wider divider devices, 16.6 pF tap, larger feeds (3.19)
     - ratings_empty, lim

4. Runs outside CI
==================

Some findings call for a run that CI does not repeat. The table lists each
such run as it was made on the schematic, and the ones not made yet.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Finding
     - Run
     - Result
   * - R6
     - ``signoff sim signoff/cedstore.toml osc --corner C --at tramp=10m
       --at vdd=1.2`` and ``signoff sim signoff/cedstore.toml drv --corner C
       --at vdd=1.2`` at tt, ss_cold and ff_hot
     - the reference and ring start at every corner (38.6, 25.4 and 32.0 kHz)
       and every burst of the drivers starts on p1
   * - R6
     - ``signoff sim signoff/cedstore.toml cmp --corner C --at vdd=V`` for
       V = 1.2 V and 1.3 V
     - the comparator does not switch at 1.2 V at any corner, its output
       staying low, and switches at 1.3 V at tt and ss_cold; at ff_hot and
       1.3 V its output toggles near the trip. The 1.2 V floor is therefore
       not yet shown for the comparators and stands in the pending list.
   * - R8
     - a copy of the overhead testbench with cedstore_pump attached to the
       drivers, at tt, with the rail current sensed ahead of the rail
       capacitor as the testbench then did
     - 1951 nA, far above the 150 nA of the finding, against 13.3 nA without
       the pump
   * - R1
     - the steady testbench with the flying capacitors halved
     - not run
   * - R7
     - ``signoff sim signoff/cedstore.toml det --corner ss_cold --samples 30``
     - VH 1.730-1.794 V, VL 1.467-1.528 V, hysteresis at least 257 mV, no
       rebound, release after a step 6.5-12.0 us
   * - V1
     - ``signoff sim signoff/cedstore.toml startup --corner C`` at the deck's
       500 ns and with ``--at max_step=250n``, extracted core, at tt, ss_cold
       and ff_hot
     - bursts within one and least rise within 10 % at every corner; the
       figures are in the design notes, 5.14
   * - V7
     - ``signoff sim signoff/cedstore.toml lim --corner ss_cold --samples 30``
     - VLIM 9.031-9.328 V, so the worst sample stays 172 mV under the 9.5 V
       at which peak_node_raised holds the top node; figures in the design
       notes, 3.17
   * - V12
     - ``signoff sim signoff/cedstore.toml pump --corner C`` with 13 stages
       and, in a scratch copy, 12 stages
     - 12 stages deliver 19.7 nA into 7 V at ss_cold, 13 stages 24.0 nA;
       figures in the design notes, 4.4

5. Crossings
============

Each block's shortest testbench was run once at the crossings of the
specification's ranges (``make crossings``, corners in
``sweeps/crossings.toml``): slow and cold with the 1.85 V rail
(ss_cold_high_rail), fast and hot with the 1.40 V rail (ff_hot_low_rail),
and the passives against the transistors (ff_hot_high_passives,
ss_cold_low_passives). The osc runs are of the present oscillator and bias.
The drv, cmp, det, lim, leak and overhead runs are of the present circuit,
at nominal (``CROSS_FLAGS=--samples 0``), and leak holds the extracted core.
The table gives the main figures and every miss.

.. list-table::
   :header-rows: 1
   :widths: 10 22 22 23 23

   * - Bench
     - ss_cold_high_rail
     - ff_hot_low_rail
     - ff_hot_high_passives
     - ss_cold_low_passives
   * - osc
     - starts at every ramp, 15.9 kHz
     - starts at every ramp, 23.5 kHz
     - starts at every ramp, 14.6 kHz
     - starts at every ramp, 29.6 kHz
   * - drv
     - 16.0 nA, gap 1.01 us, first p1
     - 17.8 nA, gap 1.36 us, first p1
     - 46.8 nA, gap 0.79 us, **a burst started on p2** (first_phase 0):
       after the 4 us drop of en at 2.520 ms, with clk high, p2 rose at
       2.5357 ms, 0.5 us ahead of p1
     - 13.6 nA, gap 2.61 us, first p1
   * - cmp
     - 0.56 nA, offset -0.63 mV, delay 159 us
     - 26.1 nA, offset -0.83 mV, delay 3.1 us
     - 26.1 nA, offset -0.76 mV, delay 3.0 us
     - 0.55 nA, offset -0.29 mV, delay 138 us
   * - det
     - VH 1.757 V, VL 1.500 V, fast 1.784 V and 1.477 V
     - VH 1.769 V, VL 1.498 V, fast 1.767 V and **1.4498 V** (vl_fast)
     - VH 1.768 V, VL 1.498 V, fast 1.766 V and 1.460 V
     - VH 1.760 V, VL 1.501 V, fast 1.792 V and 1.471 V
   * - lim
     - VLIM 9.207 V, **history 24.1 mV**, first trip 37.3 mV; at 70 C
       9.437 V, first trip 9.547 V, ratings_empty 10.366 V
     - VLIM 9.248 V, history 1.0 mV, first trip 3.0 mV
     - VLIM 9.248 V, history 7.2 mV, first trip -7.7 mV
     - VLIM 9.210 V, **history 105.5 mV**, **first trip from empty 226 mV
       late**; at 70 C first trip 9.794 V and ratings_empty **10.609 V**
   * - leak
     - 0.0085 nA
     - 0.0080 nA
     - 0.0129 nA
     - 0.0032 nA
   * - overhead
     - 18.6 nA, clock running (the 1.85 V rail is above VH); pin open
       19.1 nA at 1.5 mV
     - 100.3 nA at 22.8 kHz; pin open 84.5 nA with the clock stopped (the
       1.40 V rail is below VL), pin at 31 uV
     - 155.9 nA at 14.2 kHz; pin open 156.2 nA at 41 uV
     - 16.2 nA at 29.1 kHz; pin open 3.3 nA with the clock stopped, pin at
       1.1 mV

The misses that are not already pending rows of the sign-off (vl_fast)
stand in the pending list as crossing rows. The lim rows and ratings_empty
are of the limit of design notes 3.19, and ratings_empty holds the
extracted core at the 1.9 V rail. The
overhead limit is stated at tt, so the hot figures are recorded, not judged.

6. Findings on the clocked control logic
========================================

The control logic gained clk at its ports, so that a released request holds
run to the clock edge that ends the phase in progress, and its netlist now
comes from the stock flow. The change was reviewed by the method of section
1, from the requirements, the plan and the changed logic, its constraints
and its testbenches. The reviewer worked the release in each phase and near
each edge, full in a burst and in test mode, glitches on the asynchronous
pins, power-up in each register state, the rail after a completed phase,
the leakage of every cell the flow adds, the timing at the slow and fast
libraries and the strength of the testbenches, and found them sound except
for the cases below. Section numbers in the fix column are those of the
design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The two registers have no power-on clear. With both powered up set,
       full low and no request, run is high until the clock's first rising
       edge (Icarus, registers forced set, run high from 0 to 3 us), and the
       drivers put one p1 phase on a ramping rail, at most 33 pC or 75 mV on
       440 pF.
     - low
     - none in the logic, because any static register can power up set; a
       power-on clear needs a rail-referenced detector at the ports
       (pending list, ctrl_power_on_clear)
     - startup at every corner, with the registers as the simulator finds
       them
   * - L2
     - The reset test judges the outputs from 3.1 us, after the clock
       stand-in's first edge. Sampled from 0 it reads 301 unknown samples,
       all from 0 to 3 us with every input low.
     - medium
     - the window is stated in the testbench and in the pending list
       (ctrl_power_on_clear); it closes with L1
     - ctrl_reset
   * - L3
     - The leakage testbench parked the logic with both registers clear. A
       burst released in p2 parks with held_rise set, which drew 100.5 pA
       against the 0.1 nA budget at tt.
     - low
     - both parked states measured, and the tie cells removed (6.9):
       98.4 pA
     - ctrl_leak, row ctrl_leakage
   * - L4
     - A request released within the registers' recovery window of a clock
       edge may resolve as still set, so one more phase can follow it.
     - low
     - accepted; two phases from VL still leave the rail near 1.29 V (6.9)
     - startup, row rail_floor
