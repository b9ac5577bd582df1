# ============================================================================
# deck_cases.py  run a testbench's control block on known sources
# ============================================================================

import os
import re
import subprocess
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.6


def run_deck(bench, cells, sources, params=None, substitutes=None):
    """Run a bench with its cells and includes replaced; return its figures.

    substitutes maps a whole line of the bench to the lines that stand in
    its place, such as a generated include read inside .control."""
    with open(os.path.join(ROOT, "benches", bench)) as source:
        lines = source.read().splitlines()
    kept = []
    for line in lines:
        if substitutes and line.strip() in substitutes:
            kept += substitutes[line.strip()]
            continue
        words = line.split()
        if words and (words[0].lower() in cells or words[0].lower() == ".include"):
            continue
        kept.append(line)
    title, body = kept[0], kept[1:]
    header = [f".param {k}={v}" for k, v in (params or {}).items()]
    deck = "\n".join([title] + header + sources + body) + "\n"
    with tempfile.TemporaryDirectory() as work:
        path = os.path.join(work, "case.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", path], cwd=work,
                                capture_output=True, text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def pwl(name, node, points):
    body = " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
    return f"{name} {node} 0 pwl({body})"
