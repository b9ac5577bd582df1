#!/usr/bin/env python3
# ============================================================================
# cedstore_measure.py  figures computed from testbench output
# ============================================================================
"""Figures that a plain .meas cannot give.

Run as a testbench's post script, from the project root, with SIGNOFF_DIR
naming the run folder:

    python3 scripts/cedstore_measure.py efficiency
    python3 scripts/cedstore_measure.py bursts
    python3 scripts/cedstore_measure.py ratings
    python3 scripts/cedstore_measure.py edges
    python3 scripts/cedstore_measure.py pumpline
    python3 scripts/cedstore_measure.py steady
    python3 scripts/cedstore_measure.py split

Every failure to read an input raises MeasureError and exits non-zero, so a
run with a missing or garbled figure never prints a number.
"""

import math
import os
import re
import sys


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Log figures
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Return {name: float} for every name, which must each appear once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, raw = match.groups()
        if name in found:
            raise MeasureError(f"{name} printed twice")
        try:
            value = float(raw)
        except ValueError:
            raise MeasureError(f"{name} is not a number: {raw!r}")
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite: {raw!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("missing figures: " + " ".join(missing))
    return found


# ----------------------------------------------------------------------------
# Efficiency in burst operation
# ----------------------------------------------------------------------------

def efficiency_pct(q_in, q_out, window, i_static,
                   v_store=7.0, v_rail=1.6, i_load=20e-9):
    """Rail-to-store efficiency at a held store and a burst load.

    q_in and q_out are the rail and store charges over whole clock periods of
    length window, with the pump running; i_static is the rail current with
    the clock stopped. Bursts of duty i_load / i_out carry the load, or duty 1
    where the pump gives less than i_load.
    """
    if window <= 0:
        raise MeasureError("window must be positive")
    if q_out <= 0:
        raise MeasureError("the pump delivered no charge to the store")
    if q_in <= 0 or i_static < 0:
        raise MeasureError("rail charge or static current has the wrong sign")
    i_out = q_out / window
    i_in = q_in / window
    duty = min(1.0, i_load / i_out)
    power_out = v_store * duty * i_out
    power_in = v_rail * (duty * i_in + i_static)
    return 100.0 * power_out / power_in


# ----------------------------------------------------------------------------
# Bursts from a start-up trace
# ----------------------------------------------------------------------------

def read_trace(path, columns):
    """Read an ngspice wrdata file of (time, value) pairs into columns."""
    if not os.path.exists(path):
        raise MeasureError(f"no trace {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(columns):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no trace")
    trace = {"time": [row[0] for row in rows]}
    for index, name in enumerate(columns):
        trace[name] = [row[2 * index + 1] for row in rows]
    return trace


def crossings(time, values, level, rising):
    """Times where values cross level upward (rising) or downward."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or \
                not rising and before > level >= after:
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    """Linear interpolation of values at time when."""
    if when <= time[0]:
        return values[0]
    for index in range(1, len(time)):
        if time[index] >= when:
            share = (when - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def bursts(trace, level, count=3):
    """Describe every burst of run in a start-up trace.

    A burst runs from a rising edge of run to its next falling edge. Each gets
    its phase edges, its leading phase and the store rise over the burst.
    Returns the figures of the start-up rows, the rail minimum from the first
    enable on and whether the phases alternated in every burst among them,
    and the per-burst list.
    """
    time = trace["time"]
    starts = crossings(time, trace["run"], level, True)
    ends = crossings(time, trace["run"], level, False)
    if not starts:
        raise MeasureError("run never rose")
    rail_min = min(value for t, value in zip(time, trace["rail"]) if t >= starts[0])
    edges_p1 = crossings(time, trace["p1"], level, True)
    edges_p2 = crossings(time, trace["p2"], level, True)
    listing = []
    for start in starts:
        later = [end for end in ends if end > start]
        if not later:
            break
        end = later[0]
        p1 = [edge for edge in edges_p1 if start <= edge <= end]
        p2 = [edge for edge in edges_p2 if start <= edge <= end]
        if p1 and (not p2 or p1[0] < p2[0]):
            leading = "p1"
        elif p2:
            leading = "p2"
        else:
            leading = "none"
        rise = value_at(time, trace["store"], end) - value_at(time, trace["store"], start)
        listing.append({"start": start, "end": end, "edges_p1": len(p1),
                        "edges_p2": len(p2), "leading": leading, "rise": rise})
    figures = {"t_enable_ms": starts[0] * 1e3, "bursts": len(listing),
               "rail_min_v": rail_min}
    if len(listing) >= count:
        figures["rise_min_mv"] = 1e3 * min(burst["rise"] for burst in listing[:count])
    if listing:
        figures["phases_alternate"] = int(all(phases_alternate(burst) for burst in listing))
    return figures, listing


def phases_alternate(burst):
    """True where a burst of n p1 edges holds at least n - 1 p2 edges."""
    return burst["edges_p2"] >= burst["edges_p1"] - 1


# ----------------------------------------------------------------------------
# Settled store from two starts
# ----------------------------------------------------------------------------

def time_average(time, values, start, stop):
    """Trapezoidal average of values over [start, stop]."""
    if stop <= start:
        raise MeasureError("empty averaging window")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError("averaging window lies outside the trace")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def settled_store(trace, start, level):
    """Store average from start to the end, over whole limit cycles of full.

    Where full trips at least twice after start, the average runs from the
    first to the last rising edge, so a part cycle cannot bias it.
    """
    return settled_state(trace, start, level)[0]


def settled_state(trace, start, level):
    """Settled store, and whether the limit held it.

    A trip of full after start shows that the pump alone would settle above
    VLIM, so the limit holds the store.
    """
    time = trace["time"]
    edges = [edge for edge in crossings(time, trace["full"], level, True) if edge >= start]
    if len(edges) >= 2:
        return time_average(time, trace["store"], edges[0], edges[-1]), True
    return time_average(time, trace["store"], start, time[-1]), len(edges) == 1


def steady_figure(low, high, limit=0.050, on_limit=False):
    """The lower of two settled stores, or None where they disagree.

    Where the limit holds the store in both runs, the pump is not what sets
    it, and the spread is the limit cycle still settling or the trip's own
    history, so the lower store stands whatever the spread.
    """
    if abs(high - low) > limit and not on_limit:
        return None
    return min(low, high)


# ----------------------------------------------------------------------------
# Phase edges and pump line
# ----------------------------------------------------------------------------

def edge_count(trace, level, names=("p1", "p2")):
    """Rising and falling crossings of level, summed over the named phases."""
    total = 0
    for name in names:
        total += len(crossings(trace["time"], trace[name], level, True))
        total += len(crossings(trace["time"], trace[name], level, False))
    return total


def pump_line(i_low, i_high, v_low=7.0, v_high=9.0):
    """Open-circuit voltage and output resistance from two held stores."""
    if not i_low > i_high > 0:
        raise MeasureError("the pump must deliver less at the higher store")
    rout = (v_high - v_low) / (i_low - i_high)
    return v_low + i_low * rout, rout


# ----------------------------------------------------------------------------
# Ratings from per-node and per-capacitor extremes
# ----------------------------------------------------------------------------

MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s+at=\s*\S+)?\s*$")
DECLARED = re.compile(r'^echo\s+"((?:node|cap)_[A-Za-z0-9_]+) = ')


def declared_measures(text):
    """Names of the node_ and cap_ figures that an include prints."""
    names = [match.group(1) for match in map(DECLARED.match, text.splitlines()) if match]
    if not names:
        raise MeasureError("the include declares no node_ or cap_ measures")
    return names


def read_measures(text, names):
    """Values of .meas results, which ngspice prints with a trailing at=."""
    wanted, found = set(names), {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{match.group(1)} is not a number: {match.group(2)!r}")
        if not math.isfinite(value):
            raise MeasureError(f"{match.group(1)} is not finite")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{len(missing)} measures missing, first {missing[0]}")
    return found


def ratings(values):
    """Highest node voltage and highest magnitude across any capacitor."""
    nodes = [value for name, value in values.items() if name.startswith("node_")]
    caps = [abs(value) for name, value in values.items() if name.startswith("cap_")]
    if not nodes or not caps:
        raise MeasureError("no node or no capacitor measures")
    return {"vnode_max": max(nodes), "vcap_max": max(caps)}


# ----------------------------------------------------------------------------
# Series pair splits
# ----------------------------------------------------------------------------

HALF = re.compile(r'^echo\s+"(half_[A-Za-z0-9_]+)_\$case = ')
SPLIT_CASES = ("none", "top", "bottom")


def declared_halves(text, cases=SPLIT_CASES):
    """Names of the half_ figures that an include prints, one set a case."""
    halves = [match.group(1) for match in map(HALF.match, text.splitlines()) if match]
    if not halves:
        raise MeasureError("the include declares no half_ measures")
    return [f"{half}_{case}" for case in cases for half in halves]


def split_worst(values):
    """Highest magnitude across any half, with its name."""
    if not values:
        raise MeasureError("no half voltages")
    name = max(values, key=lambda key: abs(values[key]))
    return abs(values[name]), name


# ----------------------------------------------------------------------------
# Post scripts
# ----------------------------------------------------------------------------

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR is not a folder")
    return folder


def read_log(folder):
    path = os.path.join(folder, "run.log")
    if not os.path.exists(path):
        raise MeasureError(f"no {path}")
    with open(path, errors="replace") as handle:
        return handle.read()


def post_efficiency(folder):
    names = ["qin_pc", "qout_pc", "window_us", "istatic_na"]
    figures = read_figures(read_log(folder), names)
    value = efficiency_pct(figures["qin_pc"] * 1e-12, figures["qout_pc"] * 1e-12,
                           figures["window_us"] * 1e-6, figures["istatic_na"] * 1e-9)
    print(f"efficiency_pct = {value:.4f}")


def post_bursts(folder):
    level = read_figures(read_log(folder), ["level_v"])["level_v"]
    trace = read_trace(os.path.join(folder, "startup.txt"),
                       ["rail", "run", "p1", "p2", "store"])
    figures, listing = bursts(trace, level)
    for number, burst in enumerate(listing, 1):
        print(f"burst {number}: {burst['start'] * 1e3:.4f} ms to "
              f"{burst['end'] * 1e3:.4f} ms, p1 edges {burst['edges_p1']}, "
              f"p2 edges {burst['edges_p2']}, leading {burst['leading']}, "
              f"store rise {burst['rise'] * 1e3:.3f} mV")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def count(value, name):
    if value != int(value) or value < 0:
        raise MeasureError(f"{name} is not a count: {value}")
    return int(value)


def ratings_basis(trips, run_low_points, store_fall_mv, least=2):
    """Why the extremes of a ratings run can be trusted, or MeasureError.

    Either the limit tripped at least twice, or it never tripped while run
    stayed high and the store fell over the second half, so the pump was
    running and cannot reach the limit at this rail.
    """
    trips = count(trips, "trip count")
    run_low_points = count(run_low_points, "run-low count")
    if trips >= least:
        return "limit"
    if trips == 0 and run_low_points == 0 and store_fall_mv > 0:
        return "below the limit"
    raise MeasureError(f"the limit tripped {trips} times, fewer than {least}, "
                       f"with run low at {run_low_points} points and the store "
                       f"falling {store_fall_mv:.3g} mV over the second half")


def post_ratings(folder, include="benches/ratings_meas.inc"):
    if not os.path.exists(include):
        raise MeasureError(f"no {include}")
    with open(include) as handle:
        names = declared_measures(handle.read())
    log = read_log(folder)
    basis = read_figures(log, ["trips", "run_low_points", "store_fall_mv"])
    held = ratings_basis(basis["trips"], basis["run_low_points"], basis["store_fall_mv"])
    print(f"ratings read with the store held at {held}")
    figures = ratings(read_measures(log, names))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def post_steady(folder):
    figures = read_figures(read_log(folder), ["level_v", "average_from_s"])
    settled, limited = [], []
    for name in ("steady_low.txt", "steady_high.txt"):
        trace = read_trace(os.path.join(folder, name), ["store", "full"])
        store, held = settled_state(trace, figures["average_from_s"], figures["level_v"])
        settled.append(store)
        limited.append(held)
    low, high = settled
    print(f"vstore_from_low = {low:.6g}")
    print(f"vstore_from_high = {high:.6g}")
    print(f"spread_mv = {1e3 * abs(high - low):.4g}")
    print(f"on_limit = {int(all(limited))}")
    value = steady_figure(low, high, on_limit=all(limited))
    if value is None:
        print("steady: the two starts differ by more than 50 mV, no figure")
    else:
        print(f"vstore = {value:.6g}")


def post_edges(folder):
    level = read_figures(read_log(folder), ["level_v"])["level_v"]
    trace = read_trace(os.path.join(folder, "phases.txt"), ["p1", "p2"])
    print(f"clk_edges = {edge_count(trace, level)}")


def post_pumpline(folder):
    figures = read_figures(read_log(folder), ["iout_7v_na", "iout_9v_na"])
    voc, rout = pump_line(figures["iout_7v_na"] * 1e-9, figures["iout_9v_na"] * 1e-9)
    print(f"voc = {voc:.6g}")
    print(f"rout_mohm = {rout / 1e6:.6g}")


def post_split(folder, include="benches/split_meas.inc"):
    if not os.path.exists(include):
        raise MeasureError(f"no {include}")
    with open(include) as handle:
        names = declared_halves(handle.read())
    value, name = split_worst(read_figures(read_log(folder), names))
    print(f"split: highest half {name[len('half_'):]}")
    print(f"vcap_max = {value:.6g}")


def main(argv):
    posts = {"efficiency": post_efficiency, "bursts": post_bursts,
             "ratings": post_ratings, "edges": post_edges, "steady": post_steady,
             "pumpline": post_pumpline, "split": post_split}
    if len(argv) != 2 or argv[1] not in posts:
        print("usage: cedstore_measure.py efficiency|bursts|ratings|edges|pumpline|steady|split",
              file=sys.stderr)
        return 2
    try:
        posts[argv[1]](run_folder())
    except MeasureError as error:
        print(f"cedstore_measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
