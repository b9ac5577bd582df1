#!/usr/bin/env python3
# ============================================================================
# gen_pump.py  writes the Dickson pump netlist
# ============================================================================

import sys
from pathlib import Path

STAGES = 13

# device sizes (um)
DIODE_W, DIODE_L = 4, 1
OUT_W, OUT_L = 40, 0.5
SWITCH_W, SWITCH_L = 1, 1
LEAKER_W, LEAKER_L = 50, 0.5
SINGLE_SIDE = 63         # 8 pF
PAIR_SIDE = 89           # 16 pF each, 8 pF in series
LAST_SIDE = 155          # 48 pF each, 24 pF in series

# ----------------------------------------------------------------------------
# Capacitor rating
# ----------------------------------------------------------------------------

# A stage node rests a diode drop above the node below, less the coupled
# swing, while its phase is low, and that is the most its capacitor holds.
# The estimate takes the highest store and rail and the smallest drop
# (ff_hot), and a single capacitor must stay 0.5 V under the kit's 5.0 V to
# allow for ripple and for the profile's straight-line shape.
STORE_MAX = 9.6
RAIL_MAX = 1.9
DROP_MIN = 0.7
COUPLING = 0.97
SINGLE_MAX = 4.5

# estimated parasitics
DIFF_EXT = 0.29          # source and drain diffusion length (um)
PLATE_AF_UM2 = 20        # m3 plate to substrate (aF/um2)
NODE_WIRE_FF = 5         # routing of one stage node (fF)
WELL_MARGIN = 1.5        # n-well enclosure of p+ diffusion (um)
DIFF_SPACE = 1.0         # between the diffusions of one well (um)


def resting_voltage(stage):
    climb = (STORE_MAX + 2 * DROP_MIN - (1 + COUPLING) * RAIL_MAX) / (STAGES - 1)
    return RAIL_MAX - DROP_MIN + (stage - 1) * climb


def paired(stage):
    return stage == STAGES or resting_voltage(stage) > SINGLE_MAX


def mos(name, drain, gate, source, bulk, width, length, reason):
    area = width * DIFF_EXT
    perimeter = 2 * (width + DIFF_EXT)
    return (f"{name:<6} {drain:<5} {gate:<5} {source:<5} {bulk:<4} sky130_fd_pr__pfet_g5v0d10v5 "
            f"w={width} l={length} ad={area:.3g} as={area:.3g} pd={perimeter:.3g} ps={perimeter:.3g}"
            f"   $ {reason}")


def well_size(diode_w, diode_l):
    # diode beside its two switches, one diffusion row
    width = diode_w + 2 * SWITCH_W + 4 * DIFF_SPACE + 2 * WELL_MARGIN
    height = max(diode_l, SWITCH_L) + 2 * DIFF_EXT + 2 * WELL_MARGIN + DIFF_SPACE
    return width, height


def well_diode(name, well, width, height):
    # the kit sets .option scale=1u, so diode area is in um2 and perim in um
    return (f"{name:<6} vss   {well:<5} sky130_fd_pr__model__parasitic__diode_pd2nw "
            f"area={width * height:.3g} perim={2 * (width + height):.3g}"
            f"   $ own well, {width:.1f} x {height:.1f} um")


def phase(stage):
    return "p1" if (STAGES - stage) % 2 == 0 else "p2"


def node(stage):
    if stage == 0:
        return "rail"
    if stage == STAGES + 1:
        return "store"
    return f"s{stage}"


def plate(side):
    return f"{side * side * PLATE_AF_UM2 * 1e-3:.4g}"


def capacitor_lines(stage):
    upper, clock = node(stage), phase(stage)
    lines = []
    if not paired(stage):
        side = SINGLE_SIDE
        lines.append(f"{'xc' + str(stage):<6} {upper:<5} {clock:<5} sky130_fd_pr__cap_mim_m3_1 w={side} l={side}"
                     f"   $ 8 pF, about {resting_voltage(stage):.1f} V across at most")
        lines.append(f"{'cb' + str(stage):<6} {clock:<5} vss   {plate(side) + 'f':<7}  $ wire load")
        return lines

    side = LAST_SIDE if stage == STAGES else PAIR_SIDE
    value = "48 pF, 24 pF" if stage == STAGES else "16 pF, 8 pF"
    mid = f"m{stage}"
    if stage == STAGES:
        lines.append("* last capacitor larger, its ripple adds to the highest node")
    lines.append(f"{'xc' + str(stage) + 'a':<6} {mid:<5} {upper:<5} sky130_fd_pr__cap_mim_m3_1 w={side} l={side}"
                 f"   $ {value} as a pair")
    lines.append(f"{'xc' + str(stage) + 'b':<6} {mid:<5} {clock:<5} sky130_fd_pr__cap_mim_m3_1 w={side} l={side}"
                 f"   $ {value} as a pair")
    lines.append(f"{'cb' + str(stage) + 'a':<6} {upper:<5} vss   {plate(side) + 'f':<7}  $ wire load")
    lines.append(f"{'cb' + str(stage) + 'b':<6} {clock:<5} vss   {plate(side) + 'f':<7}  $ wire load")
    well_w, well_h = leaker_well()
    lines.append(mos(f"xl{stage}a", mid, upper, upper, upper, LEAKER_W, LEAKER_L, "balances the pair"))
    lines.append(well_diode(f"xdl{stage}a", upper, well_w, well_h))
    lines.append(mos(f"xl{stage}b", clock, mid, mid, mid, LEAKER_W, LEAKER_L, "balances the pair"))
    lines.append(well_diode(f"xdl{stage}b", mid, well_w, well_h))
    return lines


def leaker_well():
    width = LEAKER_W + 2 * WELL_MARGIN
    height = LEAKER_L + 2 * DIFF_EXT + 2 * WELL_MARGIN + DIFF_SPACE
    return width, height


def stage_lines(stage):
    lower, upper = node(stage - 1), node(stage)
    well = f"w{stage}"
    output = stage == STAGES + 1
    width, length = (OUT_W, OUT_L) if output else (DIODE_W, DIODE_L)
    well_w, well_h = well_size(width, length)
    reason = "wide and short, holds the top node near the store" if output else "about 0.85 V at 20 nA, small junctions"
    lines = [
        mos(f"xd{stage}", upper, upper, lower, well, width, length, reason),
        mos(f"xa{stage}", well, upper, lower, well, SWITCH_W, SWITCH_L, "charges the well only"),
        mos(f"xb{stage}", well, lower, upper, well, SWITCH_W, SWITCH_L, "charges the well only"),
        well_diode(f"xdw{stage}", well, well_w, well_h),
    ]
    if output:
        return lines
    lines += capacitor_lines(stage)
    lines.append(f"{'cw' + str(stage):<6} {upper:<5} vss   {str(NODE_WIRE_FF) + 'f':<7}  $ wire load")
    return lines


def netlist():
    rule = "* " + "=" * 76
    first_pair = min(stage for stage in range(1, STAGES + 1) if paired(stage))
    out = [rule, "* cedstore_pump.spice  Dickson pump, generated by scripts/gen_pump.py", rule, ""]
    out += [
        "* Every diode sits in its own n-well, held at the higher of its two nodes by",
        f"* the cross-coupled pair xa/xb. Stages from s{first_pair} up use series capacitor pairs",
        "* whose mid node joins two top plates. Each half of a pair has an off",
        "* pfet_g5v0d10v5 across it (xl, gate, source and own well on the upper",
        "* terminal), whose drain leakage rises steeply towards 5 V and so sets the",
        "* split, where MIM leakage alone would leave it to chance. The pair holds",
        "* each half under 4.7 V against a 1 TOhm defect across the other at 8.6 V.",
        f"* Bottom plates are loaded with {PLATE_AF_UM2} aF/um2 to substrate (metal3 area",
        "* capacitance of the kit's extraction rules, 12.4 aF/um2, plus fringe).",
        "",
        ".subckt cedstore_pump rail p1 p2 store vss",
        "",
    ]
    for stage in range(1, STAGES + 2):
        label = "output" if stage == STAGES + 1 else f"stage {stage}, {phase(stage)}"
        out.append(f"* {label}")
        out += stage_lines(stage)
        out.append("")
    out += [".ends cedstore_pump", ""]
    return "\n".join(out)


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("spice/cedstore_pump.spice")
    target.write_text(netlist())


if __name__ == "__main__":
    main()
