#!/usr/bin/env python3
# ============================================================================
# datasheet_results.py  results table of the datasheet from a sign-off run
# ============================================================================
"""Writes doc/datasheet_results.inc from the report.json and spec/values.csv
of a sign-off run of signoff/cedstore.toml and signoff/core.toml:

    python3 scripts/datasheet_results.py build/signoff doc/datasheet_results.inc

A missing report or values file, a row whose worst figure disagrees with the
report, or a run folder that cannot be found exits non-zero.
"""

import argparse
import csv
import datetime
import hashlib
import json
import os
import subprocess
import sys
import tomllib


class ResultsError(Exception):
    pass


CONFIGS = (("cedstore", "signoff/cedstore.toml"), ("core", "signoff/core.toml"))

# testbenches that are not SPICE decks, and what their figures come from
NOT_SPICE = {"model": "model", "model_rail": "model, detector schematic",
             "ctrl_tb": "logic RTL", "ctrl_reset": "logic RTL", "flow": "logic, stock flow"}


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_config(path, project="."):
    """Spec rows of a configuration, those of its included files first."""
    full = os.path.join(project, path)
    if not os.path.exists(full):
        raise ResultsError(f"no {full}")
    with open(full, "rb") as handle:
        config = tomllib.load(handle)
    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    rows = []
    for name in included:
        rows += read_config(name, project)
    return rows + config.get("spec", [])


def read_pending(path):
    """{key: reason} of the pending list."""
    if not os.path.exists(path):
        raise ResultsError(f"no {path}")
    pending = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            parts = line.split(None, 1)
            if len(parts) != 2:
                raise ResultsError(f"{path}:{number}: a key without a reason")
            pending[parts[0]] = parts[1].strip()
    return pending


def read_report(path):
    if not os.path.exists(path):
        raise ResultsError(f"no {path}")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path}: {error}")
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise ResultsError(f"{path} has no {key}")
    return report


def read_values(path):
    """{row: [(where, value, netlist)]} from a run's spec/values.csv."""
    if not os.path.exists(path):
        raise ResultsError(f"no {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{path} lacks the row, where, value and netlist columns")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}:{number}: value {record['value']!r} is not a number")
            values.setdefault(record["row"], []).append((record["where"], value, record["netlist"]))
    return values


# ----------------------------------------------------------------------------
# Worst figure and status
# ----------------------------------------------------------------------------

def margin(row, value):
    """Distance inside the row's nearer limit, negative outside."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins) if margins else None


def worst(row, values):
    """The (where, value, netlist) with the least margin, or None."""
    if not values:
        return None
    if "min" not in row and "max" not in row:
        return max(values, key=lambda entry: entry[1])
    return min(values, key=lambda entry: margin(row, entry[1]))


def status(row, values):
    if not values:
        return "not measured"
    if "min" not in row and "max" not in row:
        return "printed"
    return "met" if all(margin(row, entry[1]) >= 0 for entry in values) else "missed"


def check_against_report(name, row, chosen, figures):
    """The report's worst figure must be the one chosen here."""
    if chosen is None or ("min" not in row and "max" not in row):
        return
    key = f"spec.{name}"
    if key not in figures:
        raise ResultsError(f"{name}: the report holds no figure")
    reported = figures[key]
    if abs(reported - chosen[1]) > 1e-9 * max(1.0, abs(reported)):
        raise ResultsError(f"{name}: worst figure {chosen[1]} but the report gives {reported}")


# ----------------------------------------------------------------------------
# Source of a figure
# ----------------------------------------------------------------------------

def run_folder(where):
    return where.replace(" ", "_").replace("=", "_")


def source(spec_dir, bench, where, netlist):
    if netlist == "layout":
        return "extracted core alone"
    if bench in NOT_SPICE:
        return NOT_SPICE[bench]
    cells = os.path.join(spec_dir, bench, run_folder(where), "cells.spice")
    if not os.path.exists(cells):
        raise ResultsError(f"no {cells}")
    with open(cells, errors="replace") as handle:
        text = handle.read()
    return "extracted core" if "extracted by Magic" in text else "schematic"


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def number(value, unit):
    if unit == "" and value == int(value):
        text = f"{int(value)}"
    else:
        text = f"{value:.5g}"
    return f"{text} {unit}".strip()


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {number(row['min'], unit)}"
    if "max" in row:
        return f"at most {number(row['max'], unit)}"
    return "printed"


def where_text(where, row):
    if "samples" in row:
        corner, _, sample = where.partition(" sample ")
        return f"{corner}, sample {sample} of {row['samples']}"
    return where


def results(run_root, project="."):
    """Rows of the table, with the reports."""
    pending = read_pending(os.path.join(project, "signoff/pending"))
    table, reports = [], {}
    for config_name, config_path in CONFIGS:
        report = read_report(os.path.join(run_root, config_name, "report.json"))
        values = read_values(os.path.join(run_root, config_name, "spec", "values.csv"))
        reports[config_name] = report
        spec_dir = os.path.join(run_root, config_name, "spec")
        for row in read_config(config_path, project):
            name = row["name"]
            bench = row["figure"].split(".")[0]
            entries = values.get(name, [])
            chosen = worst(row, entries)
            check_against_report(name, row, chosen, report["figures"])
            state = status(row, entries)
            key = f"{config_name}:spec:{name}"
            table.append({
                "config": config_name, "name": name, "about": row.get("about", ""),
                "limit": limit_text(row), "stretch": row.get("stretch", False),
                "worst": number(chosen[1], row.get("unit", "")) if chosen else "",
                "where": where_text(chosen[0], row) if chosen else "",
                "source": source(spec_dir, bench, chosen[0], chosen[2]) if chosen else "",
                "run": f"{bench}/{run_folder(chosen[0])}" if chosen else bench,
                "status": state, "pending": pending.get(key), "key": key})
    return table, reports, pending


def status_text(entry):
    text = entry["status"]
    if entry["stretch"]:
        text += ", stretch"
    if entry["pending"]:
        text += ", pending"
    elif entry["status"] in ("missed", "not measured") and not entry["stretch"]:
        text += ", not in the pending list"
    return text


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for record in [header] + rows:
        lines.append(f"   * - {record[0]}")
        lines += [f"     - {field}" for field in record[1:]]
    return lines


def report_stamp(path):
    moment = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def matching_commit(inputs, project="."):
    """The newest of the last 200 commits whose files hash as the report's inputs."""
    wanted = {path: digest for path, digest in inputs.items() if not path.startswith("build/")}
    if not wanted:
        return None
    try:
        commits = subprocess.run(["git", "-C", project, "rev-list", "--max-count=200", "HEAD"],
                                 capture_output=True, text=True, check=True).stdout.split()
    except (OSError, subprocess.CalledProcessError):
        return None
    digests = {}
    for commit in commits:
        listing = subprocess.run(["git", "-C", project, "ls-tree", "-r", commit] + sorted(wanted),
                                 capture_output=True, text=True).stdout
        blobs = {}
        for line in listing.splitlines():
            meta, _, path = line.partition("\t")
            blobs[path] = meta.split()[2]
        if set(blobs) != set(wanted):
            continue
        for path, blob in blobs.items():
            if blob not in digests:
                data = subprocess.run(["git", "-C", project, "cat-file", "blob", blob],
                                      capture_output=True, check=True).stdout
                digests[blob] = hashlib.sha256(data).hexdigest()
        if all(digests[blobs[path]] == digest for path, digest in wanted.items()):
            return commit
    return None


def render(run_root, table, reports, pending, label=None, project="."):
    cedstore_report = os.path.join(run_root, "cedstore", "report.json")
    commit = matching_commit(reports["cedstore"].get("inputs", {}), project)
    made = (f"commit {commit[:10]}" if commit else
            "a tree that matches none of the last 200 commits")
    lines = [
        ".. Generated by scripts/datasheet_results.py; do not edit.",
        f".. Run: {run_root}/cedstore and {run_root}/core, report of "
        f"{report_stamp(cedstore_report)}, signoff {reports['cedstore'].get('version', '?')}.",
        f".. Its inputs match {made}.",
    ]
    if label:
        lines.append(f".. {label}")
    lines.append("")

    lines.append(
        f"The figures below come from one sign-off run (``signoff run signoff/cedstore.toml`` "
        f"and ``signoff run signoff/core.toml``, report of {report_stamp(cedstore_report)}), whose "
        f"testbench and netlist inputs match {made}. Its verdicts were "
        f"{reports['cedstore']['verdict']} for cedstore and {reports['core']['verdict']} for the core.")
    if label:
        lines.append(label)
    lines += [
        "Each row gives its worst figure over the corners (and over the mismatch samples where "
        "it has them), where that figure was found, the netlist that made it and the run folder "
        "of the sign-off run (``build/signoff/cedstore/spec/`` or ``build/signoff/core/spec/``). "
        "The table lists every row of the specification, then the project's own rows, then the "
        "row of the drawn core.", ""]

    header = ["Row", "Limit", "Worst", "Where", "Source", "Run", "Status"]
    rows = []
    for entry in table:
        name = f"``{entry['name']}``" + (" (core)" if entry["config"] == "core" else "")
        about = f"{name}: {entry['about']}" if entry["about"] else name
        rows.append([about, entry["limit"], entry["worst"] or "none", entry["where"] or "none",
                     entry["source"] or "none", f"``{entry['run']}``", status_text(entry)])
    lines += list_table(header, rows, [34, 12, 10, 14, 10, 12, 8])
    lines.append("")

    core_checks = reports["core"]["checks"]
    lines += ["The drawn core's own checks in the same run are listed below.", ""]
    check_rows = []
    for check in ("drc", "lvs", "pex"):
        if check not in core_checks:
            raise ResultsError(f"the core report has no {check} check")
        for item in core_checks[check]["items"]:
            check_rows.append([check.upper(), item["name"], item["text"], item["status"]])
    lines += list_table(["Check", "Cell", "Result", "Status"], check_rows, [10, 20, 60, 10])
    lines.append("")

    lines += ["The planted faults of both configurations were run in the same sign-off run.", ""]
    fault_rows = []
    for config_name in ("cedstore", "core"):
        faults = reports[config_name]["checks"].get("faults")
        if faults is None:
            raise ResultsError(f"the {config_name} report has no faults check")
        for item in faults["items"]:
            fault_rows.append([f"``{item['name']}``", item["text"].split("; ")[0], item["status"]])
    lines += list_table(["Fault", "Result", "Status"], fault_rows, [25, 65, 10])
    lines.append("")

    open_rows = [entry for entry in table if entry["pending"]]
    if open_rows:
        lines += ["The rows in the pending list stand open for these reasons.", ""]
        for entry in open_rows:
            lines.append(f"- ``{entry['name']}``: {entry['pending']}")
        lines.append("")
    row_keys = {entry["key"] for entry in table}
    other = [(key, reason) for key, reason in pending.items() if key not in row_keys]
    if other:
        lines += ["The pending list also holds the following open items, which no row of the "
                  "table carries.", ""]
        for key, reason in other:
            lines.append(f"- ``{key}``: {reason}")
        lines.append("")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet_results.py")
    parser.add_argument("run_root")
    parser.add_argument("out")
    parser.add_argument("--label", help="a sentence on the run, printed under the header")
    args = parser.parse_args(argv[1:])
    try:
        table, reports, pending = results(args.run_root)
        text = render(args.run_root, table, reports, pending, args.label)
    except (ResultsError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_results: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    missed = sum(1 for entry in table if entry["status"] == "missed")
    print(f"{args.out}: {len(table)} rows, {missed} missed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
