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

RESULTS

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
