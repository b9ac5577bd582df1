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

3. Runs outside CI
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
