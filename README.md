# cedstore

cedstore is a store-charger IP for a wireless-powered sensor tag on SKY130. A
clocked 13-stage Dickson pump of diode-connected pfet_g5v0d10v5 devices, each
in its own bulk-switched n-well, lifts charge from the harvester's 1.40-1.85 V
rail into an on-chip store above 7 V. It runs in hysteretic bursts under a rail
detector, and a store-limit comparator stops it near 9.25 V (9.44 V at ss
and 70 C), below the 10.5 V drain rating. Its own overhead is a few tens of nanoamps.

The scheme is that of the reference paper on high-voltage on-chip energy
storage for a wireless-powered PMU (Sections II and IV). The rectifier charges
an intermediate rail, and the Dickson converter runs only while that rail is
inside a hysteretic window. The move from 90 nm to SKY130 changed four things:

- The rail window rises to VH = 1.75 V and VL = 1.50 V, because the SKY130
  diode drops are larger.
- The pump diodes are diode-connected pfet_g5v0d10v5 devices. Each sits in its
  own n-well, which a cross-coupled pfet pair ties to the higher terminal, so
  body effect cannot starve the upper stages and no junction is forward-biased.
- The high-threshold leakage devices of the original become stacked
  long-channel devices.
- A store limit stops the pump below the 10.5 V drain rating.
- The pump has 13 stages, the least that delivers 20 nA into a 7 V store at
  ss_cold, and the core holds 340 pF of rail decoupling, so that one pump
  edge steps the rail by less than half the detector's window.

## 1. Block diagram

```
 harvester (testbench): 300 nA || 20 MOhm || 1.9 V limiter || 100 pF
      |
    rail --+-------------+---------------+-------------------------------+
           |             |               |                               |
         [det] rail_hi [ctrl] run --> [osc] clk --> [drv] p1,p2 --> [pump] --> store
           |             ^   ^           ^                               |
         vref   full ----+   test_en   [bias] nbias                      |
           |      ^                                                      |
           +---- [lim] <-------------------------------------------------+
```

The control law is `run = !full & (rail_hi | test_en)`. Every block is one
hand-written SPICE subcircuit in `spice/`, and the top cell is `cedstore`.
The drivers, the pump and the rail decoupling form cedstore_core, which is
drawn in Magic Tcl from the kit's device generators (`layout/`), and every
testbench that holds the core simulates its extracted netlist. The
store is not part of the top cell. A testbench builds it from cap_mim_m3_1 as
a series pair of at least 100 pF.

The top cell has the following ports.

| Port | Direction | Function |
|---|---|---|
| rail | supply | harvester rail, 1.40-1.85 V |
| store | output | store capacitor, up to VLIM |
| vref | input | 0.5 V reference, through 1 MOhm |
| test_en | input | forces the pump on past the rail detector; pulled low inside the IP when open |
| run | output | pump enable |
| full | output | store at VLIM; gates the pump in every mode |
| vss | supply | ground |

## 2. Results

The figures below come from the whole `.ci/run` of revision fc50e46 in a
fresh clone with an empty HOME (`signoff run signoff/cedstore.toml`, with
`signoff run signoff/core.toml` for the core's DRC, LVS and leakage), which
took 71.3 minutes on this machine and ended SIGNOFF PASS for the core and
SIGNOFF FAIL for cedstore, on startup_rise at ff_hot and phases_alternate at
tt. Both now stand in the pending list, so the same figures give SIGNOFF
OPEN. The core is the
extracted layout wherever a testbench holds it (steady, eff, ratings,
startup, leak). The detector, limit, comparator, bias, oscillator and logic
are always schematics with estimated wire loads. The drivers alone (drv,
overhead) are schematics too, and so is the pump alone (pump, split). Each row gives the worst figure over
tt, ss_cold and ff_hot, and over 30 fixed-seed mismatch samples at tt for
the _mc rows.

| Row | Limit | Worst figure (corner) | Source | Status |
|---|---|---|---|---|
| store_v_tt, store at 1.6 V and 4 nA | at least 7.0 V | 9.23 V (tt) | extracted core | met |
| store_v, every corner | at least 7.0 V | 9.23 V (tt; ss_cold 9.25 V, ff_hot 9.25 V) | extracted core | met |
| efficiency, 7 V store, 20 nA | at least 12 % | 19.6 % (ff_hot; tt 23.8 %, ss_cold 21.3 %) | extracted core | met |
| overhead current | at most 40 nA | 25.9 nA (tt) | schematic | met |
| VH | 1.70-1.85 V | 1.757-1.770 V | schematic | met |
| VL | 1.45-1.58 V | 1.493-1.500 V | schematic | met |
| hysteresis | at least 120 mV | 257 mV (ss_cold) | schematic | met |
| VH, VL, hysteresis over 30 samples | as above | 1.732-1.796 V, 1.458-1.518 V, 266 mV | schematic | met |
| VLIM | 9.0-10.0 V | 9.20-9.25 V | schematic | met |
| VLIM over 30 samples | 9.0-10.0 V | 9.09-9.35 V | schematic | met |
| store divider at 10 V | at most 1 nA | 0.91 nA (ff_hot) | schematic | met |
| peak pump node | at most 10.5 V | 9.90 V (ff_hot) | extracted core | met |
| peak MIM voltage | at most 5.0 V | 4.64 V (ff_hot) | extracted core | met |
| reference and ring start, 10 us and 10 ms ramps | 1 | 1 | schematic | met |
| start-up, first enable | at most 10 ms | 4.14 ms (ff_hot) | extracted core | met |
| start-up, bursts in 9 ms | at least 3 | 5 (ff_hot; tt 7, ss_cold 7) | extracted core | met |
| start-up, least store rise | at least 1 mV | -0.84 mV (ff_hot; tt 114.1 mV, ss_cold 120.7 mV) | extracted core | pending |
| leakage back through the stopped pump | at most 1 nA | 0.013 nA (ff_hot) | extracted core | met |
| model against transistors | at most 150 mV | 103.6 mV (ss_cold; tt 9.4 mV, ff_hot 5.4 mV) | model and extracted core | met |
| control logic testbench, reset test | 0 failures, 0 unknowns | 0, 0 | model, RTL and gate level in Icarus | met |
| control logic slack, slow and fast, 5 % derate | at least 0 ns | setup 96.5 ns, hold 0.47 ns (fast) | stock flow, routed | met |
| control logic routing and antenna violations | 0 | 0 | stock flow, routed | met |
| stretch: efficiency | at least 20 % | 23.8 % (tt) | extracted core | met |
| stretch: store voltage | at least 8.0 V | 9.23 V (tt) | extracted core | met |
| stretch: usable energy, 1 nF from empty | printed | 40.75 nJ (ss_cold; tt 41.09 nJ, ff_hot 41.14 nJ) | model | printed |

The overhead figure is the average rail current over 20 clock periods of a
transient that starts after a 1 ms rail ramp, with test_en raised after the
ramp, not an operating point, because some nodes of the blocks rest
elsewhere after a ramp. The testbench runs at a 100 ns step, which the
drivers' edge charge needs.

The project adds rows of its own beside the specification's. The table gives
their worst figures in the same run.

| Project row | Limit | Worst figure (corner) | Source | Status |
|---|---|---|---|---|
| first_phase, every driver burst starts on p1 | 1 | 1 | schematic | met |
| phases_alternate, start-up bursts alternate p1 and p2 | 1 | 0 (tt) | extracted core | pending |
| osc_start_en_high, ring starts with en high through a 50 us ramp | 1 | 1 | schematic | met |
| clock_range, oscillator frequency | 12-40 kHz | 14.6-29.7 kHz | schematic | met |
| overhead_open, test pin open | at most 40 nA | 10.5 nA (tt) | schematic | met |
| test_pin_open_low, open test pin | at most 0.1 V | 1.1 mV (ss_cold) | schematic | met |
| no_rebound, detector after a rail step (also 30 samples) | 0 | 0 | schematic | met |
| vh_fast, VH on the harvester's 2 V/ms rise | 1.70-1.85 V | 1.783 V (ss_cold) | schematic | met |
| vl_fast, VL on a burst's 10 V/ms fall | 1.45-1.58 V | 1.4483 V (ff_hot) | schematic | pending |
| det_power_up, detector after a 50 us power-up | 0 | 0 | schematic | met |
| vlim_rated, VLIM for the drain rating (also 30 samples) | at most 9.5 V | 9.25 V (9.35 V over samples) | schematic | met |
| vlim_rated_hot, the same at ss_cold and 70 C | at most 9.5 V | 9.437 V | schematic | met |
| first_trip_hot, first trip after a charge from empty at ss_cold and 70 C | at most 9.5 V | 9.546 V | schematic | pending |
| peak_node_raised, trip at 9.5 V and a 1.9 V rail | at most 10.5 V | 10.46 V (ss_cold) | extracted core | met |
| peak_cap_raised | at most 5.0 V | 4.83 V (ss_cold) | extracted core | met |
| peak_node_empty, after a charge from empty at ss_cold, 70 C and a 1.9 V rail | at most 10.5 V | 10.37 V | extracted core | met |
| peak_cap_empty | at most 5.0 V | 4.77 V | extracted core | met |
| peak_cap_split, 1 TOhm across either half of a pair | at most 5.0 V | 4.87 V (ss_cold) | pump schematic | met |
| limit_history, trip against store history | at most 20 mV | 17.7 mV (tt) | schematic | met |
| first_trip, first trip after a charge from empty | within 50 mV | 42.0 mV (ss_cold; tt -7.5 mV) | schematic | met |
| rail_floor, least rail in start-up | at least 1.2 V | 1.29 V (ss_cold) | extracted core | met |
| model_vh, model's rail level where rail_hi rises | 1.70-1.85 V | 1.759-1.770 V | model, detector schematic | met |
| model_vl, model's rail level where rail_hi falls | 1.45-1.58 V | 1.492-1.497 V | model, detector schematic | met |
| ctrl_leakage, logic alone, clock parked, worse parked state | at most 100 pA | 98.4 pA (tt) | schematic | met |

`signoff/pending` lists every row that is not met, with its figure and
reason, and every part not yet built. Two planted circuit faults (the bias
reference's start-up pulling only its gate line, and the detector comparing
the wrong tap), one planted layout fault (a dropped via on a phase line) and
one planted logic fault (test_en driving run past full) are caught by the
sign-off run of fc50e46. The detector fault has a second entry, on the
model's VH (model_vh), which the same run caught (model_vh 1.509-1.511 V
patched against 1.759-1.770 V unpatched). The crossings of the specification's ranges and
the longer runs are recorded in `doc/design_review.rst`.

## 3. Model

`model/cedstore_model.sv` is a real-number SystemVerilog model of the whole
IP for Icarus Verilog (`iverilog -g2012`). The rail is the harvester's Norton
current into the 100 pF harvester capacitor and the core's own decoupling,
less its 20 MOhm shunt, the overhead current and the pump's rail current,
and is clamped at the 1.9 V limiter. While run is high the pump is an
open-circuit voltage VOC + VOC_PER_VRAIL (rail - V_RAIL_REF) behind ROUT,
which delivers into the store only while above it, and it draws
I_RUN + RAIL_PER_OUT x its output current from the rail. The detector sets
rail_hi at VH and clears it at VL, and the limit sets full at VLIM and clears
it below VLIM_RELEASE. The clock toggles at F_CLK while run is not low, an
unknown run included, and parks low otherwise. The control law is the
control logic itself (`rtl/cedstore_ctrl.sv`), instantiated inside the model.
The model integrates at a fixed 1 us step.

The model has the following ports.

| Port | Direction | Type | Function |
|---|---|---|---|
| test_en | input | logic | test enable |
| i_harvest | input | real | harvester Norton current (A) |
| i_load | input | real | store load (A) |
| i_rail_extra | input | real | extra rail load (A), to collapse the rail |
| v_rail | output | real | rail (V) |
| v_store | output | real | store (V) |
| rail_hi | output | logic | detector output |
| full | output | logic | store at VLIM |
| clk | output | logic | clock |
| run | output | logic | pump enable |

The model testbench (`signoff sim signoff/cedstore.toml model --corner C`,
`scripts/cedstore_model.py`) sets every parameter from block simulations at
its own corner, with the drawn core extracted, and runs them two at a time.
The table lists the parameters with their figures at tt.

| Parameter | Meaning | Unit | How measured | tt |
|---|---|---|---|---|
| VH, VL | detector thresholds | V | detector on 20 mV/ms rail ramps up and down | 1.770, 1.494 |
| VLIM, VLIM_RELEASE | limit trip and release | V | limit on 2.5 V/s store ramps up and down | 9.247, 9.240 |
| F_CLK | clock frequency | kHz | bias and oscillator with the drivers and 75 pF phase loads, 10 periods | 20.48 |
| I_IDLE | rail current beside the core, clock stopped | nA | bias, oscillator, detector, limit and logic, test_en low | 10.5 |
| I_CLOCKED | the same with the clock running | nA | as I_IDLE, test_en high, 10 periods | 14.3 |
| C_DECAP | rail decoupling of the core | pF | rail charge of the stopped core on a 1.5 V to 1.75 V ramp | 355.5 |
| VOC, ROUT | pump open-circuit voltage and output resistance at a 1.6 V rail | V, MOhm | core clocked at F_CLK, store held at 7 V and 9 V, 300 periods | 10.76, 75.1 |
| VOC_PER_VRAIL | change of VOC per volt of rail | V/V | store held at 7 V with a 1.75 V rail, ROUT as at 1.6 V | 14.3 |
| RAIL_PER_OUT | pump rail current per unit of output current | A/A | rail currents of the two held runs | 13.34 |
| I_RUN | pump rail current at no output | nA | the same line at zero output | 150.0 |

The 100 pF harvester capacitor, its 20 MOhm shunt and its 1.9 V limiter are
those of the specification, and V_RAIL_REF is 1.6 V.

The testbench then runs the whole circuit's steady state on transistors as
the steady testbench does (two starts 0.5 V either side of 9.25 V, at least
400 periods, 1.6 V rail, 4 nA, 10 pF store, test_en asserted), and the model
in the same conditions with its rail held at 1.6 V. It prints `error_mv`,
the difference of the two settled stores. Both stores sit on the limit, so
it also compares the core alone on a floating 10 pF store and a 4 nA load
with VOC - ROUT x 4 nA (`pump_error_mv`). Last, the model charges a 1 nF
store from empty on the 300 nA harvester with test_en low and no load, and
prints the time to VLIM (`t_full_s`) and the energy above a 1.8 V floor at
that moment (`usable_nj`, 0.5 C (V^2 - 1.8^2)). Its trace goes to
`model_charge.csv` in the run folder. The 1 nF figures at a 0.5 us step are
printed beside them.

The results below come from the model testbench at a 1.6 V rail in the
whole sign-off run of revision fc50e46 (runs `model/C_vdd_1.6`). The
transistor stores are from the extracted core, and the model stores,
usable_nj and t_full_s from the model. The floating pump starts from the
last instant of the held 9 V run, and it settled within its 300 periods
only at ss_cold, so pump_error_mv is printed there alone.

| Corner | Model store | Transistor store | error_mv | Pump alone, model and transistors | pump_error_mv | usable_nj | t_full_s |
|---|---|---|---|---|---|---|---|
| tt | 9.242 V (on the limit) | 9.233 V | 9.4 | 10.458 V, 10.572 V and not settled | none | 41.09 | 0.751 |
| ss_cold | 9.142 V (on the pump) | 9.245 V | 103.6 | 9.142 V, 9.227 V settled | 85.3 | 40.75 | 1.352 |
| ff_hot | 9.249 V (on the limit) | 9.255 V | 5.4 | 12.454 V, 12.362 V and not settled | none | 41.14 | 1.081 |

The 1 nF figures agree within 0.03 % at a 0.5 us model step (t_full_s
0.7515 s at tt). Run again at half their 0.5 us step, the held pump runs at tt
moved the output currents by under 0.7 % and the rail currents by under
1.3 %, which moves VOC by 12 mV and ROUT by 1 %.

The `model_rail` testbench (`signoff sim signoff/cedstore.toml model_rail
--corner C`) characterises the detector alone and prints the rail levels at
which the model's rail_hi rises and falls as the harvester lifts the rail,
with every other parameter at its nominal value. The model_vh and model_vl
rows hold them to the specification's VH and VL windows, and the planted
detector tap fault fails model_vh (1.511 V at tt).

## 4. Control logic

cedstore_ctrl sets run from the detector, the test pin and the store limit,
and frames each burst on the clock. The logic is SystemVerilog
(`rtl/cedstore_ctrl.sv`), goes through the stock OpenROAD flow on sky130hd,
and the transistor runs simulate the flow's own netlist of kit standard cells
on the rail (`spice/cedstore_ctrl.spice`, written by
`scripts/gen_ctrl_spice.py`). The test pin's native pull-down is placed in the
top cell.

The block has the following ports.

| Port | Direction | Function |
|---|---|---|
| rail | supply | harvester rail, 1.40-1.85 V |
| clk | input | oscillator output, low while run is low |
| rail_hi | input | detector output, asynchronous to clk |
| full | input | store limit, asynchronous to clk |
| test_en | input | test pin, asynchronous to clk |
| run | output | pump enable to the oscillator and the drivers |
| vss | supply | ground |

A request is `!full & (rail_hi | test_en)`, and run rises with it at once.
Two registers, one on each clock edge, are set by the request and cleared by
their own edge, so a released request holds run until the clock edge that
ends the phase in progress, and no new phase starts. full clears both
registers and stops run at once in every mode. At power-up the clock runs
while run is unknown, and its first edge clears the registers.

The table below gives the logic's figures. ctrl_tb runs the logic inside the
real-number model and beside an oscillator stand-in, through bursts under
the detector, test_en past it, full in both modes, a rail that collapses
under a burst, random traffic and power-up. ctrl_reset powers up eight copies
in every input state, on the RTL and on the flow's netlist with the kit's
cell models, and counts unknown run samples after the first clock edge. The
flow figures come from the routed design timed with one library at a time.

| Figure | Limit | Value | Command |
|---|---|---|---|
| ctrl_tb failures | 0 | 0 of 18.0 million checks | `signoff sim signoff/cedstore.toml ctrl_tb` |
| ctrl_reset unknowns | 0 | 0 (RTL and gate level) | `signoff sim signoff/cedstore.toml ctrl_reset` |
| setup slack, slow (ss, -40 C, 1.28 V) | at least 0 ns | 96.5 ns | `make flow` |
| hold slack, slow | at least 0 ns | 5.39 ns | `make flow` |
| setup slack, fast (ff, -40 C, 1.95 V) | at least 0 ns | 99.4 ns | `make flow` |
| hold slack, fast | at least 0 ns | 0.47 ns | `make flow` |
| routing DRC and antenna violations | 0 | 0 | `make flow` |
| rail current of the logic alone, tt, clock parked, worse of its two parked states | at most 0.1 nA | 98.4 pA | `signoff sim signoff/cedstore.toml ctrl_leak --corner tt` (schematic) |

The clock is constrained at 40 kHz, the top of the oscillator's range, on
both edges, and run must follow each edge within 0.5 us, inside the drivers'
break-before-make gap. rail_hi, full and test_en are asynchronous. Their
paths to the registers are not timed, because a set released at a clock edge
may resolve either way and both are correct, and their path to run is held
to 100 ns. The slow library lies below the rail and the temperature range on
both edges, and the fast one above them (`flow/config.mk`). The planted logic
fault (`tests/faults/test_en_past_full.patch`, test_en driving run past
full) fails ctrl_tb.

## 5. Use

The project needs these tools: the `signoff` command of this machine, which
is the project's sign-off, ngspice, Magic and KLayout for the core's layout,
Icarus Verilog, Yosys and OpenROAD with the stock flow under `FLOW_HOME` for
the logic, Python 3, GNU make and patch, and the sky130A kit under
`PDK_ROOT`. The datasheet's plots also need matplotlib and numpy
(`pip3 install matplotlib numpy`), which CI does not use.

| Command | What it does |
|---|---|
| `make` | regenerates the pump netlist and the testbench includes from their scripts |
| `make layout` | draws cedstore_core into `build/layout/cedstore_core.gds` and checks its MIMs |
| `make flow` | runs the control logic through the stock OpenROAD flow into `build/flow/` and prints its slack and violations |
| `make ctrl-spice` | copies the flow's transistor netlist of the logic into `spice/cedstore_ctrl.spice` |
| `make sim` | runs the whole circuit at the typical corner and prints the store voltage and the efficiency |
| `make crossings` | runs each block's shortest testbench at the crossings of the specification's ranges, outside CI |
| `make sweeps` | runs the datasheet's sweeps at tt outside CI (store against rail, efficiency against store and load) and records them in `doc/sweeps` |
| `make startup-run` | runs the startup testbench at tt for 12 ms, for the start-up curve |
| `make datasheet` | regenerates the datasheet's results table from the sign-off run in `build/signoff` |
| `make plots` | draws the datasheet's curves from the recorded runs (needs matplotlib and numpy) |
| `make plot-model` | draws the model's 1 nF charge curve from the model testbench's run folder |
| `make test` | runs what CI runs: the unit tests and the flow, then `signoff run` on `signoff/core.toml` and `signoff/cedstore.toml` |

`signoff run` ends with one line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every check that failed stands in `signoff/pending`,
which CI prints.

The store is the user's. It must be a series pair of cap_mim_m3_1 of at
least 100 pF, because one MIM holds only 5.0 V and the store reaches 9.55 V
after a charge from empty at ss and 70 C. A series pair has no DC path to its mid node, so the split follows
the leakage of the two halves. The user must hold the mid node at half the
store, for example with two equal reverse-biased diodes or matched picoamp
leakers across the halves, far above the MIM leakage and far below the
load. The pump's own pairs carry such leakers, and the split testbench shows
that they hold each half under 5.0 V with 1 TOhm across the other half.
test_en may be left open, and a pull-down inside the IP then holds it low.
A step-down regulator will serve the tag from the store.

## 6. Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | the datasheet: pins, operating conditions, changes from the reference design, results of the sign-off run, curves and sweeps |
| `doc/design_review.rst` | the findings on the plan and on the first circuit, each with its fix and its testbench, and the runs made outside CI, the crossings among them |
| `doc/design_notes.rst` | design failures met on the way, with cause and fix |
| `doc/cedstore_core.png` | the drawn core, made by `layout/cedstore_core_png.py` |
