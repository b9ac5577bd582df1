#!/usr/bin/env python3
# ============================================================================
# record_sweep.py  records a testbench sweep as a CSV in doc
# ============================================================================
"""Collects the run folders of one `signoff sim ... --at NAME=a,b,c` sweep
into a small CSV, one row a point, failed points included:

    python3 scripts/record_sweep.py rail  RUNS OUT --command CMD [--printed LOG] [--table INC]
    python3 scripts/record_sweep.py store RUNS OUT --command CMD [--printed LOG] [--table INC]
    python3 scripts/record_sweep.py step  RUNS OUT --command CMD [--printed LOG] [--table INC]
    python3 scripts/record_sweep.py load  RUNS OUT --command CMD [--loads 2,4,...] [--table INC]

RUNS is the bench's folder of run folders, for example
build/signoff/cedstore.sim.steady/spec/steady. A missing folder, a run
without a point value, or a sweep in which no point gave a figure exits
non-zero.
"""

import argparse
import datetime
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cedstore_measure as measure  # noqa: E402


class SweepError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

PARAM = re.compile(r"^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"\berror\b|timestep too small|aborted|no figure|cedstore_measure:", re.I)


def read_text(path):
    if not os.path.exists(path):
        return None
    with open(path, errors="replace") as handle:
        return handle.read()


def deck_params(deck):
    """The last .param NAME=VALUE of each name, which is the one in force."""
    params = {}
    for line in deck.splitlines():
        match = PARAM.match(line)
        if match:
            params[match.group(1)] = match.group(2)
    return params


def point_value(deck, name):
    value = deck_params(deck).get(name)
    if value is None:
        raise SweepError(f"the deck sets no {name}")
    try:
        return float(value)
    except ValueError:
        raise SweepError(f"{name} is not a number: {value!r}")


def printed_figures(text):
    """Every name = number line, the last value of each name."""
    figures = {}
    for line in (text or "").splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return figures


def trouble(*texts):
    """The last line of the logs that reports a failure, or None."""
    found = None
    for text in texts:
        for line in (text or "").splitlines():
            if TROUBLE.search(line):
                found = line.strip()
    return found


def netlist_of(folder):
    cells = read_text(os.path.join(folder, "cells.spice")) or ""
    return "extracted core" if "extracted by Magic" in cells else "schematic"


def collect(runs, name):
    """One entry a run folder: its point, its printed figures and logs."""
    if not os.path.isdir(runs):
        raise SweepError(f"no run folder {runs}")
    points = []
    for entry in sorted(os.listdir(runs)):
        folder = os.path.join(runs, entry)
        deck = read_text(os.path.join(folder, "run.sp"))
        if deck is None:
            continue
        run_log = read_text(os.path.join(folder, "run.log"))
        post_log = read_text(os.path.join(folder, "post.log"))
        figures = printed_figures(run_log)
        figures.update(printed_figures(post_log))
        stamp = os.path.getmtime(os.path.join(folder, "run.log" if run_log is not None else "run.sp"))
        points.append({"value": point_value(deck, name), "folder": entry,
                       "params": deck_params(deck),
                       "figures": figures, "ran": run_log is not None,
                       "trouble": trouble(run_log, post_log),
                       "netlist": netlist_of(folder), "stamp": stamp})
    if not points:
        raise SweepError(f"{runs} holds no run")
    points.sort(key=lambda point: point["value"])
    return points


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

def status(point, needed):
    missing = [name for name in needed if name not in point["figures"]]
    if not point["ran"]:
        return "failed: did not run"
    if missing:
        return "failed: " + (point["trouble"] or "no " + " ".join(missing))
    return "ok"


def rail_rows(points):
    """Settled store against the rail, from the steady testbench."""
    header = ["rail_v", "vstore_v", "vstore_from_low_v", "vstore_from_high_v",
              "spread_mv", "on_limit", "netlist", "status"]
    rows = []
    for point in points:
        figures = point["figures"]
        state = status(point, ["vstore"])
        rows.append([f"{point['value']:g}", cell(figures, "vstore", 4),
                     cell(figures, "vstore_from_low", 4), cell(figures, "vstore_from_high", 4),
                     cell(figures, "spread_mv", 1), cell(figures, "on_limit", 0),
                     point["netlist"], state])
    return header, rows


EFFICIENCY_INPUTS = ["qin_pc", "qout_pc", "window_us", "istatic_na"]


def point_efficiency(figures, v_store, i_load):
    return measure.efficiency_pct(figures["qin_pc"] * 1e-12, figures["qout_pc"] * 1e-12,
                                  figures["window_us"] * 1e-6, figures["istatic_na"] * 1e-9,
                                  v_store=v_store, i_load=i_load)


def store_rows(points, i_load=20e-9):
    """Efficiency against the held store voltage, at the 20 nA load.

    The post script of the testbench prints its efficiency for a 7 V store,
    so the figure here is recomputed from the charges at the point's own
    store voltage.
    """
    header = ["store_v", "efficiency_pct", "iout_na", "qin_pc", "qout_pc",
              "istatic_na", "netlist", "status"]
    rows = []
    for point in points:
        figures = point["figures"]
        state = status(point, EFFICIENCY_INPUTS)
        value = ""
        if state == "ok":
            try:
                value = f"{point_efficiency(figures, point['value'], i_load):.2f}"
            except measure.MeasureError as error:
                state = f"failed: {error}"
        rows.append([f"{point['value']:g}", value, cell(figures, "iout_na", 2),
                     cell(figures, "qin_pc", 2), cell(figures, "qout_pc", 3),
                     cell(figures, "istatic_na", 3), point["netlist"], state])
    return header, rows


def step_rows(points, i_load=20e-9):
    """Efficiency at a held store with the testbench's largest step changed."""
    header, rows = store_rows(points, i_load)
    for point, row in zip(points, rows):
        step = point["params"].get("max_step")
        if step is None:
            raise SweepError(f"{point['folder']}: the deck sets no max_step")
        row.insert(1, step)
    return header[:1] + ["max_step"] + header[1:], rows


def load_rows(points, loads, v_store=7.0):
    """Efficiency against the load, from the run with the store held at v_store.

    The store is held by a source in the testbench, so the load enters only
    through the burst duty. A load above the pump's own current at that store
    cannot be carried, and gets no figure.
    """
    chosen = [point for point in points if abs(point["value"] - v_store) < 1e-6]
    if not chosen:
        raise SweepError(f"no run at a {v_store:g} V store")
    point = chosen[0]
    state = status(point, EFFICIENCY_INPUTS)
    if state != "ok":
        raise SweepError(f"the {v_store:g} V run {state}")
    figures = point["figures"]
    i_out = figures["qout_pc"] / figures["window_us"] * 1e-6
    header = ["load_na", "efficiency_pct", "duty", "netlist", "status"]
    rows = []
    for load in loads:
        if load * 1e-9 > i_out:
            rows.append([f"{load:g}", "", "", point["netlist"],
                         f"above the pump's {i_out * 1e9:.1f} nA at {v_store:g} V"])
            continue
        value = point_efficiency(figures, v_store, load * 1e-9)
        rows.append([f"{load:g}", f"{value:.2f}", f"{load * 1e-9 / i_out:.3f}",
                     point["netlist"], "ok"])
    return header, rows


def cell(figures, name, digits):
    return f"{figures[name]:.{digits}f}" if name in figures else ""


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def stamp_text(points):
    first = min(point["stamp"] for point in points)
    last = max(point["stamp"] for point in points)
    form = "%Y-%m-%d %H:%M UTC"
    utc = datetime.timezone.utc
    first = datetime.datetime.fromtimestamp(first, utc).strftime(form)
    last = datetime.datetime.fromtimestamp(last, utc).strftime(form)
    return first if first == last else f"{first} to {last}"


NOTES = {
    "rail": "vstore is the lower of the two settled starts, or none where they differ by more "
            "than 50 mV off the limit; on_limit 1 means that the store limit held both starts",
    "store": "efficiency_pct is recomputed at the point's own store voltage from the charges "
             "printed by the run, because the testbench's post script prints it for a 7 V store",
    "step": "as the store sweep, with the testbench's largest step (0.5 us by default) changed",
    "load": "from the 7 V run of the store sweep; the store is held by a source, so the load "
            "enters only through the burst duty, and a load over the pump's current at 7 V "
            "gets no figure",
}


def write_csv(out, header, rows, command, points, note, printed=None):
    lines = [f"# Generated by scripts/record_sweep.py from {len(points)} runs; do not edit.",
             f"# command: {command}",
             f"# runs finished: {stamp_text(points)}",
             f"# note: {note}"]
    lines.append(",".join(header))
    lines += [",".join(row) for row in rows]
    if printed:
        lines.append("# printed by the command:")
        lines += ["# " + line.rstrip() for line in printed.splitlines() if line.strip()]
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_table(path, header, rows, command, points):
    """The same rows as an RST simple table for the datasheet."""
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(fields):
        return "  ".join(text.ljust(width) for text, width in zip(fields, widths)).rstrip()

    lines = [f".. Generated by scripts/record_sweep.py from {len(points)} runs; do not edit.",
             f".. command: {command}",
             f".. runs finished: {stamp_text(points)}", "",
             rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main(argv):
    parser = argparse.ArgumentParser(prog="record_sweep.py")
    parser.add_argument("sweep", choices=["rail", "store", "step", "load"])
    parser.add_argument("runs")
    parser.add_argument("out")
    parser.add_argument("--command", required=True)
    parser.add_argument("--printed")
    parser.add_argument("--table", help="also write the rows as an RST table here")
    parser.add_argument("--loads", default="2,4,10,20,40,60,100")
    args = parser.parse_args(argv[1:])
    try:
        printed = None
        if args.printed:
            printed = read_text(args.printed)
            if printed is None:
                raise SweepError(f"no {args.printed}")
        if args.sweep == "rail":
            points = collect(args.runs, "vdd")
            header, rows = rail_rows(points)
        elif args.sweep == "store":
            points = collect(args.runs, "vst")
            header, rows = store_rows(points)
        elif args.sweep == "step":
            points = collect(args.runs, "vst")
            header, rows = step_rows(points)
        else:
            points = collect(args.runs, "vst")
            loads = [float(text) for text in args.loads.split(",")]
            header, rows = load_rows(points, loads)
        if not any(row[-1] == "ok" for row in rows):
            raise SweepError("no point of the sweep gave a figure")
        write_csv(args.out, header, rows, args.command, points, NOTES[args.sweep], printed)
        if args.table:
            write_table(args.table, header, rows, args.command, points)
    except (SweepError, measure.MeasureError, ValueError) as error:
        print(f"record_sweep: {error}", file=sys.stderr)
        return 1
    failed = sum(1 for row in rows if row[-1].startswith("failed"))
    print(f"{args.out}: {len(rows)} points, {failed} failed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
