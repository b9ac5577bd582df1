#!/usr/bin/env python3
# ============================================================================
# cedstore_model.py  model testbench: characterise, run, compare
# ============================================================================
"""Parameters of the real-number model from block simulations at one corner.

Run by the sign-off as a command testbench, from the project root, with
SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set:

    python3 scripts/cedstore_model.py full     parameters, model and transistors
    python3 scripts/cedstore_model.py rail     detector alone, model rail levels

MODEL_JOBS sets how many ngspice runs go at once (2), and MODEL_STEP_SCALE
scales the time step of the pump runs (1; 0.5 for the half-step check).
"""

import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cedstore_measure import (MeasureError, read_figures, read_trace,  # noqa: E402
                              settled_state, steady_figure)

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

V_RAIL         = 1.6       # rail of the pump line and of every comparison
V_RAIL_SECOND  = 1.75      # second rail, for the slope of the open-circuit voltage
V_HELD_LOW     = 7.0       # held stores of the pump line
V_HELD_HIGH    = 9.0
I_STEADY_LOAD  = 4e-9
C_STEADY_STORE = 10e-12
V_EXPECTED     = 9.25      # steady starts 0.5 V either side of this
C_HARVEST      = 100e-12
R_SHUNT        = 20e6
V_LIMITER      = 1.9
I_HARVEST      = 300e-9
C_CHARGE_STORE = 1e-9
V_FLOOR        = 1.8
MODEL_STEP     = 1e-6
PUMP_STEP      = 0.5e-6
CHARGE_ROWS    = 4000
PUMP_PERIODS   = 300       # clock periods of every pump run
RAMP_LOW       = 1.5       # rail ramp of the core's decoupling, across the window
RAMP_HIGH      = 1.75

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
EDGE = re.compile(r"^edge (\w+) ([01]) time_s=(\S+) v_rail=(\S+) v_store=(\S+)$")


# ----------------------------------------------------------------------------
# Parameter fit
# ----------------------------------------------------------------------------

def pump_fit(v_low, v_high, i_out_low, i_out_high, i_rail_low, i_rail_high):
    """Pump line through two held stores at one rail.

    Returns the open-circuit voltage, the output resistance, the rail current
    per unit of output current and the rail current at no output.
    """
    if not v_high > v_low:
        raise MeasureError("the held stores must rise from the first to the second")
    if not i_out_low > i_out_high > 0:
        raise MeasureError("the pump must deliver less, and still some, at the higher store")
    if not i_rail_low > i_rail_high > 0:
        raise MeasureError("the pump must draw less rail current at the higher store")
    rout = (v_high - v_low) / (i_out_low - i_out_high)
    voc = v_low + i_out_low * rout
    rail_per_out = (i_rail_low - i_rail_high) / (i_out_low - i_out_high)
    i_run = i_rail_low - rail_per_out * i_out_low
    return {"VOC": voc, "ROUT": rout, "RAIL_PER_OUT": rail_per_out, "I_RUN": i_run}


def rail_slope(voc, rout, v_held, i_out_second, v_rail, v_rail_second):
    """Change of the open-circuit voltage per volt of rail.

    The second rail gives i_out_second into the store held at v_held, and
    the output resistance is taken as that of the first rail.
    """
    if v_rail_second == v_rail:
        raise MeasureError("the two rails must differ")
    if i_out_second <= 0:
        raise MeasureError("the pump delivered nothing at the second rail")
    voc_second = v_held + i_out_second * rout
    return (voc_second - voc) / (v_rail_second - v_rail)


def pump_settled(i_out, i_out_early, v_store, v_store_early,
                 current_share=0.05, current_floor=0.2e-9, voltage=0.02):
    """Whether a pump run had settled, from its last ten periods and ten earlier ones."""
    current_ok = abs(i_out - i_out_early) <= max(current_share * abs(i_out), current_floor)
    return current_ok and abs(v_store - v_store_early) <= voltage


def check_settled(name, values, fatal=True):
    """Report a pump run's drift; a run that had not settled fails where fatal."""
    drift = values["i_out_a"] - values["i_out_early_a"]
    print(f"model: {name} output moved {drift * 1e9:.3g} nA and "
          f"{1e3 * (values['v_store_v'] - values['v_store_early_v']):.3g} mV over its last 50 periods")
    settled = pump_settled(values["i_out_a"], values["i_out_early_a"],
                           values["v_store_v"], values["v_store_early_v"])
    if fatal and not settled:
        raise MeasureError(f"the {name} run had not settled")
    return settled


def pump_store(voc, rout, i_load):
    """Store that the pump line holds against a load."""
    return voc - rout * i_load


def usable_energy(capacitance, v_store, v_floor=V_FLOOR):
    """Energy above the load floor, 0.5 C (V^2 - Vfloor^2)."""
    if capacitance <= 0:
        raise MeasureError("the store capacitance must be positive")
    if v_store < v_floor:
        raise MeasureError(f"the store {v_store} V lies below the {v_floor} V floor")
    return 0.5 * capacitance * (v_store ** 2 - v_floor ** 2)


def rail_capacitance(charge, v_from=None, v_to=None):
    """Capacitance from the charge that a rail ramp from v_from to v_to draws."""
    v_from = RAMP_LOW if v_from is None else v_from
    v_to = RAMP_HIGH if v_to is None else v_to
    if v_to == v_from:
        raise MeasureError("the ramp must move the rail")
    value = charge / (v_to - v_from)
    if value <= 0:
        raise MeasureError("the rail ramp drew no charge")
    return value


# ----------------------------------------------------------------------------
# Model output
# ----------------------------------------------------------------------------

def read_edges(text):
    """Edges that the model testbench prints, as (signal, level, time, rail, store)."""
    edges = []
    for line in text.splitlines():
        if not line.startswith("edge "):
            continue
        match = EDGE.match(line.strip())
        if not match:
            raise MeasureError(f"unreadable edge line: {line!r}")
        name, level, *values = match.groups()
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise MeasureError(f"unreadable edge line: {line!r}")
        if not all(math.isfinite(number) for number in numbers):
            raise MeasureError(f"edge line not finite: {line!r}")
        edges.append((name, int(level), *numbers))
    return edges


def first_edge(edges, name, level, after=-1.0):
    for edge in edges:
        if edge[0] == name and edge[1] == level and edge[2] > after:
            return edge
    return None


def read_model_trace(path):
    """The model's CSV trace as columns of floats."""
    if not os.path.exists(path):
        raise MeasureError(f"no trace {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    header = ["time_s", "v_rail", "v_store", "run", "rail_hi", "full"]
    if not rows or rows[0] != header:
        raise MeasureError(f"{path} has no model header")
    columns = {name: [] for name in header}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        for name, value in zip(header, values):
            columns[name].append(value)
    if len(columns["time_s"]) < 2:
        raise MeasureError(f"{path} holds no trace")
    return columns


def decimate(columns, rows):
    """Every k-th row, so that at most about rows remain, with the last kept."""
    count = len(columns["time_s"])
    every = max(1, math.ceil(count / rows))
    keep = list(range(0, count, every))
    if keep[-1] != count - 1:
        keep.append(count - 1)
    return {name: [values[index] for index in keep] for name, values in columns.items()}


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def log_figures(path, names):
    if not os.path.exists(path):
        raise MeasureError(f"no log {path}")
    with open(path, errors="replace") as handle:
        return read_figures(handle.read(), names)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def pump_nodes(profile):
    """Nodes that a starting profile sets, in its order."""
    return re.findall(r"^\.ic v\(([^)]+)\)", profile, re.M)


def final_state(log):
    """The .ic lines that a pump run printed for its last instant."""
    with open(log, errors="replace") as handle:
        lines = [line.strip() for line in handle if line.startswith(".ic v(")]
    for line in lines:
        if not re.match(r"^\.ic v\([^)]+\)=[-+0-9.eE]+$", line):
            raise MeasureError(f"unreadable final state: {line!r}")
    if not lines:
        raise MeasureError(f"{log} holds no final state")
    return "\n".join(lines) + "\n"


def subckt_text(path, name):
    """One subcircuit of a file, from .subckt to .ends."""
    lines, inside = [], False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".subckt", name]:
                inside = True
            if inside:
                lines.append(line)
                if words and words[0].startswith(".ends"):
                    return "".join(lines)
    raise MeasureError(f"no subcircuit {name} in {path}")


class Decks:
    """Writes the decks of one run folder around the sign-off's netlists."""

    def __init__(self, folder, header, netlist, root):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.root = root

    def path(self, name):
        return os.path.join(self.root, name)

    def preamble(self, title, top=False, files=()):
        text = f"{title}\n.include {self.header}\n.include {self.netlist}\n"
        for name in files:
            text += f".include {self.path(name)}\n"
        if top:
            # The top cell comes without its own .include lines, so the
            # extracted core of the netlist stands in for the schematic.
            text += ".include " + self.path("spice/cedstore_det.spice") + "\n"
            text += ".include " + self.path("spice/cedstore_lim.spice") + "\n"
            text += subckt_text(self.path("spice/cedstore.spice"), "cedstore")
        return text

    def profile(self, prefix):
        """The pump's starting profile, renamed for this deck's instance."""
        with open(self.path("benches/pump_profile.inc")) as handle:
            text = handle.read()
        return text.replace("xdut.xcore.", prefix)

    def write(self, name, text):
        with open(os.path.join(self.folder, name), "w") as handle:
            handle.write(text)
        return name

    # --- clock ---------------------------------------------------------------

    def osc(self):
        return self.write("osc.sp", self.preamble(
            "cedstore model: clock frequency with the drivers as load",
            files=["spice/cedstore_drv.spice"]) + f"""
vsup   sup    0      pwl(0 0 1m {V_RAIL})
rsup   sup    rail   1k
crail  rail   0      2n
ven    enx    0      pwl(0 0 2.5m 0 2.501m {V_RAIL})
ren    enx    en     10k

xbias  rail   nbias  0      cedstore_bias
xosc   rail   en     nbias  clk    0      cedstore_osc
xdrv   rail   clk    en     p1     p2     0      cedstore_drv
xcl1   p1     0      sky130_fd_pr__cap_mim_m3_1 w=194 l=194
xcl2   p2     0      sky130_fd_pr__cap_mim_m3_1 w=194 l=194
cwl1   p1     0      2p
cwl2   p2     0      2p

.control
set num_threads=1
save v(clk)
tran 200n 3.8m 0 200n
let tc2 = -1
let tc12 = -1
meas tran tc2  when v(clk)={V_RAIL / 2} rise=2  td=2.55m > /dev/null
meas tran tc12 when v(clk)={V_RAIL / 2} rise=12 td=2.55m > /dev/null
if tc2 > 2.55e-3 and tc12 > tc2
  let f_clk_hz = 10 / (tc12 - tc2)
  echo "f_clk_hz = $&f_clk_hz"
else
  echo "model: the clock did not run"
end
.endc
.end
""")

    # --- overhead ------------------------------------------------------------

    def overhead(self):
        return self.write("overhead.sp", self.preamble(
            "cedstore model: rail current of the blocks beside the core", top=False,
            files=["spice/cedstore_det.spice", "spice/cedstore_lim.spice"]) + f"""
vsupply  supply   0      pwl(0 0 1m {V_RAIL})
rfeed    supply   bulk   1k
xcrail   bulk     0      sky130_fd_pr__cap_mim_m3_1 w=223 l=223
vsense   bulk     rail   0

vref_src vref_in  0      0.5
rref     vref_in  vref   1meg
vstore   store_in 0      7.0
rstore   store_in store  1k
vtest    test_in  0      pwl(0 0 2.5m 0 2.501m {V_RAIL})
rtest    test_in  test_en 10k

xbias    rail nbias vss                      cedstore_bias
xosc     rail run nbias clk vss              cedstore_osc
cwclk    clk  vss 20f
xdet     rail vref rail_hi vss               cedstore_det
xlim     rail store vref full vss            cedstore_lim
xctrl    rail clk rail_hi full test_en run vss  cedstore_ctrl
xtpd     test_en vss vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vground  vss 0 0

.option gmin=1e-15

.control
set num_threads=1
save v(clk) i(vsense)
tran 1u 4.5m 0 100n
let t_start = -1
let t_stop = -1
meas tran t_start when v(clk)={V_RAIL / 2} rise=1 td=3m > /dev/null
meas tran t_stop  when v(clk)={V_RAIL / 2} rise=11 td=3m > /dev/null
meas tran m_idle avg i(vsense) from=1.5m to=2.5m > /dev/null
if t_stop > t_start and t_start > 0
  meas tran m_clocked avg i(vsense) from=t_start to=t_stop > /dev/null
  let i_clocked = m_clocked
  echo "i_clocked_a = $&i_clocked"
  let i_idle = m_idle
  echo "i_idle_a = $&i_idle"
else
  echo "model: the clock did not run in the overhead run"
end
.endc
.end
""")

    # --- rail capacitance of the core ------------------------------------------

    def decap(self):
        """Rail charge of the stopped core over the detector's window."""
        return self.write("decap.sp", self.preamble(
            "cedstore model: rail capacitance of the drawn core") + f"""
vrail    rail     0      pwl(0 0 100u {RAMP_LOW} 300u {RAMP_LOW} 400u {RAMP_HIGH} 500u {RAMP_HIGH})
vclk     clk      0      0
ven      en       0      0
vstore   store    0      7.0
xcore    rail clk en store 0 cedstore_core

.option gmin=1e-16

.control
set num_threads=1
save i(vrail)
tran 100n 500u 0 100n
meas tran m_charge integ i(vrail) from=300u to=400u > /dev/null
let rail_charge_c = -m_charge
echo "rail_charge_c = $&rail_charge_c"
.endc
.end
""")

    # --- pump line -------------------------------------------------------------

    def pump(self, name, period, v_rail, v_hold, floating=False, v_start=None, step=PUMP_STEP,
             state=None):
        """The drawn core clocked at the measured period, store held or floating.

        state replaces the starting profile with .ic lines of another run's
        last instant, which lies at the same clock phase as this run's start.
        """
        v_start = v_hold if v_start is None else v_start
        start = state if state is not None else self.profile("xcore.")
        nodes = pump_nodes(self.profile("xcore."))
        finals = "\n".join(f"let n{index} = v({node})[length(time)-1]\n"
                            f"echo \".ic v({node})=$&n{index}\""
                            for index, node in enumerate(nodes))
        saved = " ".join(f"v({node})" for node in nodes)
        r_hold = "1e13" if floating else "1k"
        return self.write(name, self.preamble(
            "cedstore model: drawn core clocked, store held or floating") + f"""
.param vrl = {v_rail}
.param vst = {v_start}
.param period = {period!r}
.csparam period = {{period}}

vrail    supply   0      {v_rail}
rfeed    supply   rail   10
vclk     clks     0      pulse(0 {v_rail} 1u 100n 100n {{period/2-100n}} {{period}})
rclk     clks     clk    10k
ven      ens      0      {v_rail}
ren      ens      en     10k
xcore    rail clk en store 0 cedstore_core

* 10 pF store, 20 pF halves in series
xcs1     smid     store  sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcs2     smid     0      sky130_fd_pr__cap_mim_m3_1 w=100 l=100
iload    store    0      {I_STEADY_LOAD if floating else 0}
vsout    store    sense  0
rhold    sense    hold   {r_hold}
vhold    hold     0      {v_hold}

.ic v(store)={{vst}} v(smid)={{vst/2}}
{start}
.option method=gear reltol=1e-3 abstol=1e-14 vntol=1e-6 gmin=1e-16

.control
set num_threads=1
save v(store) v(clk) i(vsout) i(vrail) {saved}
let periods = {PUMP_PERIODS}
let tend = periods * period
let tbeg = tend - 10 * period
let tearly_end = tend - 50 * period
let tearly_beg = tend - 60 * period
set tend_value = "$&tend"
set tbeg_value = "$&tbeg"
set tearly_end_value = "$&tearly_end"
set tearly_beg_value = "$&tearly_beg"
tran 1u $tend_value 0 {step!r}
if time[length(time)-1] < tend - period / 100
  echo "model: the pump run ended early"
else
  meas tran m_iout avg i(vsout) from=$tbeg_value to=$tend_value > /dev/null
  meas tran m_irail avg i(vrail) from=$tbeg_value to=$tend_value > /dev/null
  meas tran m_vstore avg v(store) from=$tbeg_value to=$tend_value > /dev/null
  meas tran m_iout_early avg i(vsout) from=$tearly_beg_value to=$tearly_end_value > /dev/null
  meas tran m_vstore_early avg v(store) from=$tearly_beg_value to=$tearly_end_value > /dev/null
  let i_out = m_iout
  let i_rail = -m_irail
  let v_store = m_vstore
  let i_out_early = m_iout_early
  let v_store_early = m_vstore_early
  echo "i_out_a = $&i_out"
  echo "i_rail_a = $&i_rail"
  echo "v_store_v = $&v_store"
  echo "i_out_early_a = $&i_out_early"
  echo "v_store_early_v = $&v_store_early"
end
{finals}
wrdata {name[:-3]}.txt v(store) v(clk)
.endc
.end
""")

    # --- thresholds -------------------------------------------------------------

    def det(self):
        return self.write("det.sp", self.preamble(
            "cedstore model: rail detector thresholds on slow ramps",
            files=["spice/cedstore_det.spice"]) + """
vrail  supply 0 pwl(0 1.40 1m 1.40 23.5m 1.85 24.5m 1.85 47m 1.40)
rrail  supply rail 10k
vvref  vrefsrc 0 0.5
rvref  vrefsrc vref 1meg
xdet   rail vref rail_hi 0 cedstore_det
xload  rail 0 rail_hi 0 0 runlogic 0 cedstore_ctrl

.option gmin=1e-15

.control
set num_threads=1
save v(supply) v(rail_hi)
tran 1u 47m
let th_rise = -1
let th_fall = -1
meas tran th_rise find v(supply) when v(rail_hi)=0.7 rise=1 td=1m > /dev/null
meas tran th_fall find v(supply) when v(rail_hi)=0.7 fall=1 td=23.5m > /dev/null
if th_rise > 0 and th_fall > 0
  echo "vh_v = $&th_rise"
  echo "vl_v = $&th_fall"
else
  echo "model: a detector threshold was missed"
end
.endc
.end
""")

    def lim(self):
        return self.write("lim.sp", self.preamble(
            "cedstore model: store limit trip and release on slow ramps",
            files=["spice/cedstore_lim.spice"]) + f"""
vrail  supply 0 {V_RAIL}
rrail  supply rail 1k
vvref  vrefsrc 0 0.5
rvref  vrefsrc vref 1meg
vstore storesrc 0 pwl(0 8.95 1m 8.95 381m 9.95 386m 9.95 766m 8.95)
rstore storesrc store 100k
xlim   rail store vref full 0 cedstore_lim
xload  rail 0 0 full 0 runlogic 0 cedstore_ctrl

* the stack carries picoamps, as in the limit's own testbench
.option gmin=1e-18

.control
set num_threads=1
save v(store) v(full)
tran 200u 766m
let trip = -1
let release = -1
meas tran trip find v(store) when v(full)=0.7 rise=1 > /dev/null
meas tran release find v(store) when v(full)=0.7 fall=1 td=381m > /dev/null
if trip > 0 and release > 0
  echo "vlim_v = $&trip"
  echo "vlim_release_v = $&release"
else
  echo "model: the limit trip or release was missed"
end
.endc
.end
""")

    # --- whole circuit ---------------------------------------------------------

    def steady(self, name, v_start):
        """One start of the whole circuit's steady state, as the steady testbench."""
        return self.write(name, self.preamble(
            "cedstore model: whole circuit steady state, 1.6 V rail, 4 nA, 10 pF store",
            top=True) + f"""
.param vexpected = {V_EXPECTED}
.param vrl = {V_RAIL}
.param vst   = 7.0
.param rhold = 1k

vsupply  supply  0       pwl(0 0 1m {V_RAIL})
vsin     supply  feed    0
rfeed    feed    rail    10
xcrail   rail    0       sky130_fd_pr__cap_mim_m3_1 w=223 l=223

xcstore1 smid    store   sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcstore2 smid    0       sky130_fd_pr__cap_mim_m3_1 w=100 l=100
iload    store   0       {I_STEADY_LOAD}
rholder  store   hold    {{rhold}}
vhold    hold    0       7.0

vref_src vref_in 0       0.5
rref     vref_in vref    1meg
vtest    test_in 0       pwl(0 0 1u {V_RAIL})
rtest    test_in test_en 10k

xdut     rail store vref test_en run full 0      cedstore
vmid     mid     0       {V_RAIL / 2}

.option gmin=1e-16
.ic v(store)={{vst}} v(smid)={{vst/2}}
{self.profile("xdut.xcore.")}
.control
set num_threads=1
save v(xdut.clk) v(mid) v(store) v(full) v(rail)

tran 1u 2.5m
meas tran m_t1 when v(xdut.clk)=v(mid) rise=1 td=1.2m > /dev/null
meas tran m_t2 when v(xdut.clk)=v(mid) rise=11 td=1.2m > /dev/null
let period = (m_t2 - m_t1) / 10
let tend = 3 * 0.4 * pump_stages * pump_stages * period
if tend < 400 * period
  let tend = 400 * period
end
let tavg = tend * 2 / 3
set tend_value = "$&tend"
echo "average_from_s = $&tavg"
let level = v(mid)[0]
echo "level_v = $&level"

alterparam rhold = 1e15
alterparam vst = {v_start}
reset
tran 1u $tend_value
wrdata {name[:-3]}.txt v(store) v(full)
wrdata {name[:-3]}_rail.txt v(rail) v(xdut.clk)
.endc
.end
""")


# ----------------------------------------------------------------------------
# Simulation runs
# ----------------------------------------------------------------------------

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class Runs:
    """ngspice runs of one run folder, at most workers at once."""

    def __init__(self, folder, workers):
        self.folder = folder
        self.workers = workers
        self.processes = []

    def ngspice(self, deck):
        """Run one deck in the run folder; its log is DECK.log."""
        log = os.path.join(self.folder, deck[:-3] + ".log")
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=self.folder,
                                       stdout=handle, stderr=subprocess.STDOUT)
            self.processes.append(process)
            code = process.wait()
        if code != 0:
            raise MeasureError(f"ngspice failed on {deck} (exit {code}), see {log}")
        return log

    def stop(self):
        for process in self.processes:
            if process.poll() is None:
                process.kill()
                process.wait()

    def schedule(self, jobs):
        """Run jobs {name: (deps, make_deck, figures)}.

        make_deck receives the logs of finished jobs and returns a deck name,
        so a deck can use figures of the runs it depends on. Jobs start in the
        order given once their dependencies are done, and each log must hold
        its figures as soon as its run ends, so a failed run stops the rest.
        """
        logs, running, pending = {}, {}, list(jobs)
        pool = ThreadPoolExecutor(max_workers=self.workers)
        try:
            while pending or running:
                for name in list(pending):
                    deps, make, _ = jobs[name]
                    if len(running) < self.workers and all(dep in logs for dep in deps):
                        pending.remove(name)
                        deck = make(logs)
                        print(f"model: ngspice {deck}", flush=True)
                        running[pool.submit(self.ngspice, deck)] = name
                if not running:
                    raise MeasureError("jobs wait on jobs that never ran: " + " ".join(pending))
                done, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in done:
                    name = running.pop(future)
                    log = future.result()
                    log_figures(log, jobs[name][2])
                    logs[name] = log
        finally:
            self.stop()
            pool.shutdown(wait=True)
        return logs


def icarus(folder, root, name, params):
    """Compile and run the model testbench with params; returns its output."""
    with open(os.path.join(folder, "model_params.svh"), "w") as handle:
        handle.write("// Generated by scripts/cedstore_model.py for one model run.\n")
        for key, value in params.items():
            kind = "int" if isinstance(value, int) else "real"
            handle.write(f"localparam {kind} {key} = {value!r};\n")
    binary = os.path.join(folder, name + ".vvp")
    sources = [os.path.join(root, "model/cedstore_model_tb.sv"),
               os.path.join(root, "model/cedstore_model.sv"),
               os.path.join(root, "rtl/cedstore_ctrl.sv")]
    compile_run = subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", binary] + sources,
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise MeasureError("iverilog failed: " + compile_run.stderr.strip())
    model_run = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    output = model_run.stdout + model_run.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(output)
    if model_run.returncode != 0 or "model_stop_s" not in output:
        raise MeasureError(f"the model run {name} failed, see {name}.log")
    shutil.move(os.path.join(folder, "model_trace.csv"), os.path.join(folder, name + ".csv"))
    return output


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def model_params(figures, **scenario):
    """Model and scenario parameters for the model testbench."""
    params = {
        "C_HARVEST": C_HARVEST, "C_DECAP": figures["C_DECAP"], "R_SHUNT": R_SHUNT,
        "V_LIMITER": V_LIMITER,
        "VH": figures["VH"], "VL": figures["VL"],
        "VLIM": figures["VLIM"], "VLIM_RELEASE": figures["VLIM_RELEASE"],
        "F_CLK": figures["F_CLK"], "I_IDLE": figures["I_IDLE"],
        "I_CLOCKED": figures["I_CLOCKED"],
        "V_RAIL_REF": V_RAIL, "VOC": figures["VOC"],
        "VOC_PER_VRAIL": figures["VOC_PER_VRAIL"], "ROUT": figures["ROUT"],
        "I_RUN": figures["I_RUN"], "RAIL_PER_OUT": figures["RAIL_PER_OUT"],
        "C_STORE": C_CHARGE_STORE, "V_RAIL_START": 0.0, "V_STORE_START": 0.0,
        "STEP": MODEL_STEP,
        "TEST_EN": 0, "I_HARVEST": I_HARVEST, "I_LOAD": 0.0, "T_STOP": 5.0,
        "T_AFTER_FULL": 0.0, "RECORD_EVERY": 1,
    }
    for key, value in scenario.items():
        if key not in params:
            raise MeasureError(f"unknown model parameter {key}")
        params[key] = value
    return params


def model_steady(folder, root, figures, step=MODEL_STEP):
    """Model store at a held 1.6 V rail, 4 nA and a 10 pF store, test_en high.

    The rail is held by setting the limiter to 1.6 V and feeding far more
    current than the pump draws, as the steady testbench's stiff supply does.
    """
    t_stop = 0.03
    params = model_params(figures, V_LIMITER=V_RAIL, I_HARVEST=100e-6, V_RAIL_START=V_RAIL,
                          TEST_EN=1, I_LOAD=I_STEADY_LOAD, C_STORE=C_STEADY_STORE,
                          V_STORE_START=figures["VLIM"] - 0.5, T_STOP=t_stop, STEP=step)
    icarus(folder, root, "model_steady", params)
    columns = read_model_trace(os.path.join(folder, "model_steady.csv"))
    trace = {"time": columns["time_s"], "store": columns["v_store"], "full": columns["full"]}
    store, held = settled_state(trace, t_stop / 3, 0.5)
    return store, held


def model_charge(folder, root, figures, step=MODEL_STEP, name="model_charge"):
    """Model charge of a 1 nF store from empty on the 300 nA harvester."""
    params = model_params(figures, STEP=step, T_AFTER_FULL=0.02,
                          RECORD_EVERY=max(1, round(100e-6 / step)))
    output = icarus(folder, root, name, params)
    edges = read_edges(output)
    first_full = first_edge(edges, "full", 1)
    if first_full is None:
        raise MeasureError("the model store never reached VLIM")
    _, _, t_full, _, v_full = first_full
    return t_full, v_full, usable_energy(C_CHARGE_STORE, v_full)


def model_rail_levels(folder, root, figures):
    """Rail levels at which the model's rail_hi rises and falls."""
    params = model_params(figures, C_STORE=C_CHARGE_STORE, V_STORE_START=7.0, T_STOP=0.02,
                          RECORD_EVERY=10)
    output = icarus(folder, root, "model_rail", params)
    edges = read_edges(output)
    rise = first_edge(edges, "rail_hi", 1)
    if rise is None:
        raise MeasureError("the model's rail_hi never rose")
    fall = first_edge(edges, "rail_hi", 0, after=rise[2])
    if fall is None:
        raise MeasureError("the model's rail_hi never fell")
    return rise[3], fall[3]


# ----------------------------------------------------------------------------
# Testbench modes
# ----------------------------------------------------------------------------

def environment():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("SIGNOFF_DIR is not a folder")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not os.path.exists(path):
            raise MeasureError(f"{name} names no file")
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    return folder, header, netlist


def detector_figures(folder, log):
    values = log_figures(log, ["vh_v", "vl_v"])
    return {"VH": values["vh_v"], "VL": values["vl_v"]}


def run_rail(folder, decks, root, runs):
    logs = runs.schedule({"det": ((), lambda logs: decks.det(), ["vh_v", "vl_v"])})
    figures = detector_figures(folder, logs["det"])
    # only the detector is characterised here; the rest keep their nominal values
    nominal = {"C_DECAP": 340e-12, "VLIM": 9.25, "VLIM_RELEASE": 9.25, "F_CLK": 20e3,
               "I_IDLE": 13e-9, "I_CLOCKED": 22e-9, "VOC": 9.5, "VOC_PER_VRAIL": 13.35,
               "ROUT": 81e6, "I_RUN": 130e-9, "RAIL_PER_OUT": 14.0}
    nominal.update(figures)
    rise, fall = model_rail_levels(folder, root, nominal)
    print("model: model_vh and model_vl come from the real-number model in Icarus, "
          "with the detector's thresholds from the transistors")
    print(f"vh = {figures['VH']:.6g}")
    print(f"vl = {figures['VL']:.6g}")
    print(f"model_vh = {rise:.6g}")
    print(f"model_vl = {fall:.6g}")


def run_full(folder, decks, root, runs, step_scale, compare=True):
    """Characterise, run the model and, where compare, the transistors' steady state."""
    pump_step = PUMP_STEP * step_scale
    pump_figures = ["i_out_a", "i_rail_a", "v_store_v", "i_out_early_a", "v_store_early_v"]
    steady_figures = ["level_v", "average_from_s"]

    def period(logs):
        return 1.0 / log_figures(logs["osc"], ["f_clk_hz"])["f_clk_hz"]

    def line(logs):
        low = log_figures(logs["pump_low"], ["i_out_a", "i_rail_a"])
        high = log_figures(logs["pump_high"], ["i_out_a", "i_rail_a"])
        return pump_fit(V_HELD_LOW, V_HELD_HIGH, low["i_out_a"], high["i_out_a"],
                        low["i_rail_a"], high["i_rail_a"])

    def floating(logs):
        fit = line(logs)
        start = min(16.0, max(3.0, pump_store(fit["VOC"], fit["ROUT"], I_STEADY_LOAD)))
        # The held 9 V run ends near the floating state, so the floating run
        # starts from its last instant rather than from the profile, which
        # at ss_cold left the store 60 mV from settled after 300 periods.
        return decks.pump("pump_float.sp", period(logs), V_RAIL, start, floating=True,
                          step=pump_step, state=final_state(logs["pump_high"]))

    jobs = {
        "osc": ((), lambda logs: decks.osc(), ["f_clk_hz"]),
        "det": ((), lambda logs: decks.det(), ["vh_v", "vl_v"]),
        "overhead": ((), lambda logs: decks.overhead(), ["i_idle_a", "i_clocked_a"]),
        "decap": ((), lambda logs: decks.decap(), ["rail_charge_c"]),
        "lim": ((), lambda logs: decks.lim(), ["vlim_v", "vlim_release_v"]),
        "steady_low": ((), lambda logs: decks.steady("steady_low.sp", V_EXPECTED - 0.5),
                       steady_figures),
        "pump_low": (("osc",), lambda logs: decks.pump(
            "pump_low.sp", period(logs), V_RAIL, V_HELD_LOW, step=pump_step), pump_figures),
        "pump_high": (("osc",), lambda logs: decks.pump(
            "pump_high.sp", period(logs), V_RAIL, V_HELD_HIGH, step=pump_step), pump_figures),
        "pump_float": (("osc", "pump_low", "pump_high"), floating, pump_figures),
        "steady_high": ((), lambda logs: decks.steady("steady_high.sp", V_EXPECTED + 0.5),
                        steady_figures),
        "pump_rail": (("osc",), lambda logs: decks.pump(
            "pump_rail.sp", period(logs), V_RAIL_SECOND, V_HELD_LOW, step=pump_step),
            pump_figures),
    }
    if not compare:
        for name in ("steady_low", "steady_high", "pump_float"):
            del jobs[name]
    logs = runs.schedule(jobs)
    for name in ("pump_low", "pump_high", "pump_rail"):
        check_settled(name, log_figures(logs[name], pump_figures))

    # parameters
    figures = detector_figures(folder, logs["det"])
    limit = log_figures(logs["lim"], ["vlim_v", "vlim_release_v"])
    figures["VLIM"] = limit["vlim_v"]
    figures["VLIM_RELEASE"] = min(limit["vlim_release_v"], limit["vlim_v"])
    figures["F_CLK"] = 1.0 / period(logs)
    overhead = log_figures(logs["overhead"], ["i_idle_a", "i_clocked_a"])
    figures["I_IDLE"] = overhead["i_idle_a"]
    figures["I_CLOCKED"] = overhead["i_clocked_a"]
    figures["C_DECAP"] = rail_capacitance(
        log_figures(logs["decap"], ["rail_charge_c"])["rail_charge_c"])
    figures.update(line(logs))
    second = log_figures(logs["pump_rail"], ["i_out_a"])
    figures["VOC_PER_VRAIL"] = rail_slope(figures["VOC"], figures["ROUT"], V_HELD_LOW,
                                          second["i_out_a"], V_RAIL, V_RAIL_SECOND)
    if figures["I_IDLE"] <= 0 or figures["I_CLOCKED"] <= 0:
        raise MeasureError("the overhead currents must be positive")

    print("model: parameters from the block simulations at this corner")
    for key, scale, unit in (("VH", 1, "v"), ("VL", 1, "v"), ("VLIM", 1, "v"),
                             ("VLIM_RELEASE", 1, "v"), ("F_CLK", 1e-3, "khz"),
                             ("I_IDLE", 1e9, "na"), ("I_CLOCKED", 1e9, "na"),
                             ("C_DECAP", 1e12, "pf"), ("VOC", 1, "v"),
                             ("VOC_PER_VRAIL", 1, ""), ("ROUT", 1e-6, "mohm"),
                             ("I_RUN", 1e9, "na"), ("RAIL_PER_OUT", 1, "")):
        suffix = f"_{unit}" if unit else ""
        print(f"param_{key.lower()}{suffix} = {figures[key] * scale:.6g}")

    # model
    t_full, v_full, energy = model_charge(folder, root, figures)
    half_full, _, half_energy = model_charge(folder, root, figures, step=MODEL_STEP / 2,
                                             name="model_charge_half")
    write_charge_csv(folder)
    model_store, model_held = model_steady(folder, root, figures)
    model_pump = pump_store(figures["VOC"], figures["ROUT"], I_STEADY_LOAD)
    print("model: usable_nj, t_full_s and every figure named model_* come from the "
          "real-number model in Icarus")
    print(f"model_v_full = {v_full:.6g}")
    print(f"usable_nj = {energy * 1e9:.6g}")
    print(f"t_full_s = {t_full:.6g}")
    print(f"model_usable_nj_half_step = {half_energy * 1e9:.6g}")
    print(f"model_t_full_s_half_step = {half_full:.6g}")
    print(f"model_vstore = {model_store:.6g}")
    print(f"model_on_limit = {int(model_held)}")
    print(f"model_pump_vstore = {model_pump:.6g}")
    if not compare:
        print(f"model: the rail is {os.environ.get('SIGNOFF_VDD')} V here, so the "
              "transistors' steady state at 1.6 V is left to the run at 1.6 V")
        return 0

    # transistors: whole circuit and pump alone
    steady = log_figures(logs["steady_low"], steady_figures)
    settled, limited = [], []
    for name in ("steady_low", "steady_high"):
        trace = read_trace(os.path.join(folder, name + ".txt"), ["store", "full"])
        store, held = settled_state(trace, steady["average_from_s"], steady["level_v"])
        settled.append(store)
        limited.append(held)
    transistors = steady_figure(settled[0], settled[1], on_limit=all(limited))
    floating = log_figures(logs["pump_float"], pump_figures)
    pump_alone = floating["v_store_v"]
    pump_done = check_settled("pump_float", floating, fatal=False)
    print("model: vstore_* and pump_vstore come from the transistors, core extracted")
    print(f"vstore_from_low = {settled[0]:.6g}")
    print(f"vstore_from_high = {settled[1]:.6g}")
    print(f"on_limit = {int(all(limited))}")
    print(f"pump_vstore_last = {pump_alone:.6g}")
    if pump_done:
        print(f"pump_vstore = {pump_alone:.6g}")
        print(f"pump_error_mv = {1e3 * abs(model_pump - pump_alone):.4g}")
    else:
        print("model: the floating pump had not settled, so no pump_error_mv")
    if transistors is None:
        print("model: the two transistor starts differ by more than 50 mV, no error_mv")
        return 1
    print(f"vstore = {transistors:.6g}")
    print(f"error_mv = {1e3 * abs(model_store - transistors):.4g}")
    return 0


def write_charge_csv(folder):
    """The 1 nF charge for the datasheet's plot, a few thousand rows."""
    columns = decimate(read_model_trace(os.path.join(folder, "model_charge.csv")), CHARGE_ROWS)
    with open(os.path.join(folder, "model_charge.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "v_rail", "v_store", "run"])
        for row in zip(columns["time_s"], columns["v_rail"], columns["v_store"], columns["run"]):
            writer.writerow([f"{row[0]:.6e}", f"{row[1]:.5f}", f"{row[2]:.5f}", int(row[3])])


def main(argv):
    if len(argv) != 2 or argv[1] not in ("full", "rail"):
        print("usage: cedstore_model.py full|rail", file=sys.stderr)
        return 2
    try:
        workers = int(os.environ.get("MODEL_JOBS", "2"))
        step_scale = float(os.environ.get("MODEL_STEP_SCALE", "1"))
        if workers < 1 or not 0 < step_scale <= 1:
            raise MeasureError("MODEL_JOBS must be at least 1 and MODEL_STEP_SCALE in (0, 1]")
        root = os.getcwd()
        folder, header, netlist = environment()
        decks = Decks(folder, header, netlist, root)
        runs = Runs(folder, workers)
        if argv[1] == "rail":
            run_rail(folder, decks, root, runs)
            return 0
        # The locked usable_energy row runs this testbench at each corner's
        # own rail as well, where the comparison at 1.6 V is not asked for.
        compare = abs(float(os.environ.get("SIGNOFF_VDD", "nan")) - V_RAIL) < 1e-6
        return run_full(folder, decks, root, runs, step_scale, compare)
    except (MeasureError, ValueError, OSError) as error:
        print(f"cedstore_model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
