# cedstore

cedstore is a store-charger IP for a wireless-powered sensor tag on SKY130. A
clocked 18-stage Dickson pump of diode-connected pfet_g5v0d10v5 devices, each
in its own bulk-switched n-well, lifts charge from the harvester's 1.40-1.85 V
rail into an on-chip store above 7 V. It runs in hysteretic bursts under a rail
detector, and a store-limit comparator stops it near 9.25 V, below the 10.5 V
drain rating. Its own overhead is a few tens of nanoamps.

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
hand-written SPICE subcircuit in `spice/`, and the top cell is `cedstore`. The
store is not part of the top cell. A testbench builds it from cap_mim_m3_1 as
a series pair of at least 100 pF.

The top cell has the following ports.

| Port | Direction | Function |
|---|---|---|
| rail | supply | harvester rail, 1.40-1.85 V |
| store | output | store capacitor, up to VLIM |
| vref | input | 0.5 V reference, through 1 MOhm |
| test_en | input | forces the pump on past the rail detector |
| run | output | pump enable |
| full | output | store at VLIM; gates the pump in every mode |
| vss | supply | ground |

## 2. Results

Every figure below is from the schematic, with estimated wire loads and MIM
bottom plates, in the sign-off run of this revision (`make test`, which runs
`signoff run signoff/cedstore.toml` at tt, ss_cold and ff_hot and 30
fixed-seed mismatch samples at tt). Nothing is extracted yet. The table gives
the worst figure of each row of the specification over its corners.

| Row | Limit | Worst figure | Corner | Status |
|---|---|---|---|---|
| store_v_tt, store voltage at 1.6 V and 4 nA | at least 7.0 V | 9.28 V | tt | met |
| store_v, every corner | at least 7.0 V | 9.27 V (tt 9.28 V, ss_cold 9.35 V) | ff_hot | met |
| efficiency, 7 V store, 20 nA | at least 12 % | 15.9 % (tt 19.0 %, ss_cold 16.5 %) | ff_hot | met |
| overhead current | at most 40 nA | 13.3 nA | tt | met |
| VH | 1.70-1.85 V | 1.752-1.766 V | all | met |
| VL | 1.45-1.58 V | 1.492-1.498 V | all | met |
| hysteresis | at least 120 mV | 254 mV | ff_hot | met |
| VH, VL, hysteresis over 30 samples | as above | 1.729-1.793 V, 1.466-1.521 V, 261 mV | tt | met |
| VLIM | 9.0-10.0 V | 9.25-9.40 V | all | met |
| VLIM over 30 samples | 9.0-10.0 V | 9.11-9.39 V | tt | met |
| store divider at 10 V | at most 1 nA | 0.72 nA | ff_hot | met |
| peak pump node | at most 10.5 V | 9.97 V | ff_hot | met |
| peak MIM voltage | at most 5.0 V | 4.65 V | ff_hot | met |
| reference and ring start, 10 us and 10 ms ramps | 1 | 1 | all | met |
| start-up, first enable | at most 10 ms | 1.13 ms | ss_cold | met |
| start-up, bursts | at least 3 | 21 (tt 35, ff_hot 34) | ss_cold | met |
| start-up, least store rise | at least 1 mV | 18.7 mV (tt 35.0 mV, ff_hot 27.9 mV) | ss_cold | met |
| leakage back through the stopped pump | at most 1 nA | 0.012 nA | ff_hot | met |
| model against transistors | at most 150 mV | not built | | pending |
| control logic testbench, reset test, flow | 0 failures, 0 unknowns, no negative slack | not built | | pending |
| stretch: efficiency | at least 20 % | 19.0 % | tt | missed (stretch) |
| stretch: store voltage | at least 8.0 V | 9.28 V | tt | met |

In the start-up testbench the rail must stay above 1.2 V, the least rail at
which the blocks are meant to be shown to work, and a project row holds that.
At ff_hot the rail falls to 1.18 V, and the comparator is so far shown to work
only down to 1.3 V, so the start-up figures are not yet backed at every
corner. The project adds rows of its own beside the specification's, and
`signoff/pending` lists every row that is not met, with its figure and reason.

| Project row | Limit | Worst figure | Corner |
|---|---|---|---|
| first_phase, every burst starts on p1 | 1 | 1 | all |
| clock_range, oscillator frequency | 12-40 kHz | 14.6-29.7 kHz | all |
| vlim_rated, VLIM for the drain rating | at most 9.5 V | 9.40 V (9.39 V over 30 samples) | ss_cold |
| no_rebound, detector after a rail step | 0 | 0 (30 samples too) | all |
| peak_node_raised, trip at 9.5 V and a 1.85 V rail | at most 10.5 V | 10.52 V | ss_cold (pending) |
| peak_cap_raised | at most 5.0 V | 4.84 V | ss_cold |
| limit_history, trip against store history | at most 20 mV | 49.3 mV | ss_cold (pending) |
| rail_floor, least rail in start-up | at least 1.2 V | 1.18 V | ff_hot (pending) |

## 3. Use

The project needs the `signoff` command of this machine, ngspice, Python 3
and the sky130A kit under `PDK_ROOT`.

| Command | What it does |
|---|---|
| `make` | regenerates the pump netlist and the testbench includes from their scripts |
| `make sim` | runs the whole circuit at the typical corner and prints the store voltage and the efficiency |
| `make test` | runs what CI runs: the unit tests of the measurement scripts, then `signoff run signoff/cedstore.toml` |

`signoff run` ends with one line, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every check that failed stands in `signoff/pending`,
which CI prints.

## 4. Documents

| Document | Contents |
|---|---|
| `doc/design_review.rst` | the review of the plan, each finding with its fix and its testbench |
| `doc/design_notes.rst` | design failures met on the way, with cause and fix |
