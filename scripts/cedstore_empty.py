#!/usr/bin/env python3
# ============================================================================
# cedstore_empty.py  device voltages through the limit after a fill
# ============================================================================
"""Ratings of the whole circuit with the limit's divider as a fill leaves it.

Run by the sign-off as a command testbench, from the project root, with
SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set. The first run charges
the store limit alone from 0 V at the pace of the pump into an empty 100 pF
store and reads every divider node where full first rises. The second run is
the ratings testbench, started at that store voltage with those divider
nodes, and its extremes are read as the ratings testbench reads them.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cedstore_measure import (MeasureError, declared_measures, read_figures,  # noqa: E402
                              read_measures, ratings, ratings_basis)
from cedstore_model import Decks, Runs, environment  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

FILL_LEVEL   = 9.8         # store level that the fill reaches in FILL_TIME
FILL_TIME    = 0.2         # pump into an empty 100 pF store on the harvester
FILL_END     = 10.5        # ramp end, past any first trip the rows allow
LIM_NODES    = 36          # divider nodes n1 to n36 between vss and the store
RATINGS_DECK = "benches/ratings.sp"
RATINGS_MEAS = "benches/ratings_meas.inc"


def state_names():
    return [f"state_n{node}" for node in range(1, LIM_NODES + 1)]


def fill_deck(decks):
    """The limit alone, filled from empty until full first rises."""
    rate = FILL_LEVEL / FILL_TIME
    t_end = 1e-3 + FILL_END / rate
    states = "\n".join(f"meas tran state_n{node} find v(xlim.n{node}) at=$&trip_time > /dev/null"
                       for node in range(1, LIM_NODES + 1))
    prints = "\n".join(f'echo "state_n{node} = $&state_n{node}"'
                       for node in range(1, LIM_NODES + 1))
    return decks.write("fill.sp", decks.preamble(
        "cedstore empty: store limit filled from 0 V", files=["spice/cedstore_lim.spice"]) + f"""
vrail  supply 0 {{vdd}}
rrail  supply rail 1k
vvref  vrefsrc 0 0.5
rvref  vrefsrc vref 1meg
vstore storesrc 0 pwl(0 0 1m 0 {t_end:.6g} {FILL_END})
rstore storesrc store 100k
xlim   rail store vref full 0 cedstore_lim
xload  full 0 0 rail rail notfull sky130_fd_sc_hd__inv_1

* the stack carries picoamps, as in the limit's own testbench
.option gmin=1e-18

.control
set num_threads=1
save v(store) v(full) {" ".join(f"v(xlim.n{node})" for node in range(1, LIM_NODES + 1))}
tran 200u {t_end:.6g}
meas tran trip_time when v(full)=0.7 rise=1 > /dev/null
meas tran fill_trip find v(store) at=$&trip_time > /dev/null
echo "fill_trip_v = $&fill_trip"
{states}
{prints}
.endc
.end
""")


def ratings_deck(decks, v_store, state):
    """The ratings testbench from v_store, with the divider nodes of state."""
    with open(decks.path(RATINGS_DECK)) as handle:
        lines = handle.read().splitlines()
    body, has_start = [], False
    for line in lines[1:]:
        if re.match(r"\.include\s+spice/", line):
            continue
        if re.match(r"\.param\s+vst\s*=", line):
            line, has_start = f".param vst = {v_store:.6g}", True
        line = re.sub(r"^\.include\s+(benches/\S+)",
                      lambda match: ".include " + decks.path(match.group(1)), line)
        if line.strip() == ".control":
            missing = [name for name in state_names() if name not in state]
            if missing:
                raise MeasureError("no divider state for " + " ".join(missing))
            body += [f".ic v(xdut.xlim.n{node})={state[f'state_n{node}']:.6g}"
                     for node in range(1, LIM_NODES + 1)] + [""]
        body.append(line)
    if not has_start or ".control" not in body:
        raise MeasureError(f"{RATINGS_DECK} has no .param vst or no .control")
    title = "cedstore empty: ratings through the limit after a fill"
    return decks.write("ratings.sp", decks.preamble(title, top=True) + "\n".join(body) + "\n")


def read_log(path):
    with open(path, errors="replace") as handle:
        return handle.read()


def run(folder, decks, runs):
    fill_log = runs.ngspice(fill_deck(decks))
    fill = read_figures(read_log(fill_log), ["fill_trip_v"] + state_names())
    print(f"fill_trip_v = {fill['fill_trip_v']:.6g}")

    log = read_log(runs.ngspice(ratings_deck(decks, fill["fill_trip_v"], fill)))
    with open(decks.path(RATINGS_MEAS)) as handle:
        names = declared_measures(handle.read())
    basis = read_figures(log, ["trips", "run_low_points", "store_fall_mv"])
    held = ratings_basis(basis["trips"], basis["run_low_points"], basis["store_fall_mv"])
    if held != "limit":
        raise MeasureError("the limit did not hold the store after the fill")
    figures = ratings(read_measures(log, names))
    print(f"trips = {int(basis['trips'])}")
    print(f"vnode_max = {figures['vnode_max']:.6g}")
    print(f"vcap_max = {figures['vcap_max']:.6g}")


def main(argv):
    if len(argv) != 1:
        print("usage: cedstore_empty.py", file=sys.stderr)
        return 2
    try:
        folder, header, netlist = environment()
        runs = Runs(folder, 1)
        run(folder, Decks(folder, header, netlist, os.getcwd()), runs)
        return 0
    except (MeasureError, ValueError, OSError) as error:
        print(f"cedstore_empty: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
