#!/usr/bin/env python3
"""Capacitor measurement on transistors: all sixteen units counted in one run, then node capacitance from .ac."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchlib import BenchError, environment, fail, run_ngspice, write_spiceinit
from tally.counts import count_in_window, edge_levels
from tally.nodecap import capacitance_from_ac, charge_capacitance
from tally.schedule import clocks_run, gated_clock, trip_edge

PERIOD = 50e-9
CLK_DELAY = 1e-9
EDGE = 150e-12
SELECT_DELAY = 0.3e-9
NORMAL_CLOCKS = 40
DISCHARGE_CLOCKS = 16
ABORT_AFTER = 300
ABORT_CLOCKS = 5
RAMP_SPACING = 1500
# meas_cmp trips about 4 mV above VREF_MEAS at tt, some 11 clocks after the predicted
# crossing, so the trip window reaches further past the prediction than before it.
LEAD_CLOCKS = 5
FRESH_CLOCKS = 3
AFTER_TRIP = 18
AROUND_SWITCH = (1, 2)
TAIL_CLOCKS = 4
RAMP_TMAX = 2e-6
AC_FREQUENCY = 1e5
BIAS_POINTS = [0.0, 0.1, 0.2, 0.3, 0.4]

UNITS = ["p0", "p1", "p2", "p3", "p4", "p5", "p6", "ps",
         "n0", "n1", "n2", "n3", "n4", "n5", "n6", "ns"]
SPARE = {"p": "ps", "n": "ns"}
AREA_PCT = {"p0": 2, "p1": -2, "p2": 1, "p3": -1, "p4": 0.5, "p5": -0.5, "p6": 0, "ps": 0,
            "n0": -1.5, "n1": 1.5, "n2": -0.25, "n3": 0.25, "n4": 0.75, "n5": -0.75, "n6": 0, "ns": 0}
DATA = {"p0": 1, "p1": 0, "p2": 1, "p3": 0, "p4": 1, "p5": 0, "p6": 1, "ps": 0,
        "n0": 0, "n1": 1, "n2": 0, "n3": 1, "n4": 0, "n5": 1, "n6": 0, "ns": 1}


def unit_caps(netlist_text):
    """The netlist with each dac_array unit's cap_cmim w set by the area table."""
    match = re.search(r"^\.subckt dac_array .*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError("no dac_array subcircuit in the cell netlist")
    body = match.group(0)
    done = set()

    def scale(found):
        unit = found.group(1).lower()
        if unit not in AREA_PCT:
            raise BenchError(f"unexpected capacitor XC{found.group(1)} in dac_array")
        done.add(unit)
        width = float(found.group(3)) * (1 + AREA_PCT[unit] / 100)
        return f"XC{found.group(1)}{found.group(2)}w={width:.6e}"

    body = re.sub(r"^XC(\w+)(\s.*?cap_cmim\s+)w=([0-9.eE+-]+)", scale, body, flags=re.M | re.I)
    if done != set(AREA_PCT):
        raise BenchError(f"dac_array units without a cap_cmim w: {sorted(set(AREA_PCT) - done)}")
    return netlist_text[:match.start()] + body + netlist_text[match.end():]


def isolation_levels(unit):
    """ISO of every unit while `unit` is measured: its own side's spare stands in for it."""
    levels = {}
    for other in UNITS:
        if other in SPARE.values():
            levels[other] = 0 if other == SPARE[unit[0]] and unit != other else 1
        else:
            levels[other] = 1 if other == unit else 0
    return levels


class Schedule:
    """Select and discharge levels as the sequencer would drive them, edge by edge."""

    def __init__(self):
        self.events = {name: [] for name in ["dis"] + [f"iso_{u}" for u in UNITS]
                       + [f"tst_{u}" for u in UNITS]}
        self.level = {name: 0 for name in self.events}
        for unit in UNITS:
            if unit in SPARE.values():
                self.level[f"iso_{unit}"] = 1
        self.level["dis"] = 1
        self.initial = dict(self.level)
        self.releases = []
        self.windows = []

    def set(self, edge, **levels):
        for name, value in levels.items():
            if self.level[name] != value:
                self.events[name].append((edge, value))
                self.level[name] = value

    def select(self, edge, unit=None):
        """Selects `unit` at `edge`, or returns to normal mode when it is None."""
        levels = {"dis": 1}
        isolation = isolation_levels(unit) if unit else {u: int(u in SPARE.values()) for u in UNITS}
        for other in UNITS:
            levels[f"iso_{other}"] = isolation[other]
            levels[f"tst_{other}"] = int(other == unit)
        self.set(edge, **levels)
        self.windows.append((edge - AROUND_SWITCH[0], edge + AROUND_SWITCH[1]))

    def release(self, edge):
        self.set(edge, dis=0)
        self.windows.append((edge - AROUND_SWITCH[0], edge + AROUND_SWITCH[1]))

    def pwl(self, name, vdd):
        start = CLK_DELAY + SELECT_DELAY
        points = [(0.0, self.initial[name] * vdd)]
        value = self.initial[name]
        for edge, new in self.events[name]:
            t = start + edge * PERIOD
            points.append((t, value * vdd))
            points.append((t + EDGE, new * vdd))
            value = new
        return points


def release_time(edge):
    return CLK_DELAY + SELECT_DELAY + edge * PERIOD


def build_schedule(ramps=None):
    """The whole test sequence, from normal mode through an abort to all sixteen units.

    Without `ramps` the units are spaced far apart for the ramp pass. With the ramp
    time of each unit (release to crossing) every unit gets a clock window around its
    predicted trip, and the next unit is selected as the window closes.
    """
    plan = Schedule()
    edge = NORMAL_CLOCKS
    plan.windows.append((0, edge))
    plan.select(edge, UNITS[0])
    plan.release(edge + DISCHARGE_CLOCKS)
    edge += DISCHARGE_CLOCKS + ABORT_AFTER
    plan.select(edge)
    edge += ABORT_CLOCKS
    plan.windows.append((edge - ABORT_CLOCKS, edge))

    for unit in UNITS:
        plan.select(edge, unit)
        release = edge + DISCHARGE_CLOCKS
        plan.release(release)
        if ramps is None:
            plan.releases.append((unit, release, None))
            edge = release + RAMP_SPACING
            continue
        trip = trip_edge(release_time(release) + ramps[unit], PERIOD, CLK_DELAY)
        first, last = trip - LEAD_CLOCKS, trip + AFTER_TRIP
        if first <= release + AROUND_SWITCH[1]:
            raise BenchError(f"unit {unit} predicted to trip {trip - release} edges after its release")
        plan.windows.append((first, last))
        plan.releases.append((unit, release, (first, last)))
        edge = last

    plan.select(edge)
    stop = edge + TAIL_CLOCKS
    plan.windows.append((edge, stop))
    return plan, stop


def pwl_text(points, per_line=6):
    pairs = [f"{t:.7e} {v:.4g}" for t, v in points]
    rows = [" ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line)]
    return "pwl(" + "\n+ ".join(rows) + ")"


DECK_HEAD = """\
* rocca-tally charge path, {title}
.include {header}
.include cells.spice
* reltol 1e-3 because 1e-4 doubles the CPU time of this long run
.options method=gear reltol=1e-3

* supply, references and bench currents
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vvcm vcm_s 0 {{vcm}}
rvcm vcm_s vcm 5
vvrefp vrefp_s 0 {{vrefp}}
rvrefp vrefp_s vrefp 5
vvrefn vrefn_s 0 {{vrefn}}
rvrefn vrefn_s vrefn 5
vvsum sum_s 0 {{vcm}}
rvsum sum_s sum 100
vvref vref_s 0 {{vref_meas}}
rvref vref_s vref_meas 1k
iiref iref 0 {{iref}}
{bias}

* clock through its source impedance
{clock}
rclk clk_s clk 100

* loop switches frozen in phase 1
vp1 p1 0 {{vdd}}
vp1b p1b 0 0
vp1e p1e 0 {{vdd}}
vp1eb p1eb 0 0
vp2 p2 0 0
vp2b p2b 0 {{vdd}}
vdhi dhi 0 {{vdd}}
vdlo dlo 0 0
"""

DECK_CONTROL = """\
.control
set num_threads=1
save v(cmp_out) v(vmeas) v(lag) v(vboost)
tran {period} {tstop} 0 {tmax}
meas tran vboost_mean avg v(vboost) from={settled} to={tstop}
set boost_level = $&vboost_mean
{lag_meas}
linearize v(cmp_out)
set wr_singlescale
set wr_vecnames
wrdata edges.txt v(cmp_out)
delete all
save all
alter rhold = 1
alter rbhold = 1
alter vbhold dc = $boost_level
alter vdis dc = 0
{ac_runs}
.endc
.end
"""

RAMP_CONTROL = """\
.control
set num_threads=1
save v(vmeas)
tran {period} {tstop} 0 {tmax}
{cross_meas}
.endc
.end
"""


def bias_block(netlist_text):
    if re.search(r"^\.subckt bias\s", netlist_text, re.M | re.I):
        return ("iibias vdd ibias {ibias}\n"
                "xbias vdd vss ibias ib_ota1 ib_ota2 ib_meas vbn_cmp bias\n"
                "* the integrator inputs that the other outputs feed, as fixed gate levels\n"
                "vota1 ib_ota1 0 {vdd-0.45}\n"
                "vota2 ib_ota2 0 {vdd-0.45}")
    return "iib_meas vdd ib_meas {ibias}"


def build_deck(env, plan, tstop, netlist_text, ramp_pass=False):
    vdd = env["SIGNOFF_VDD"]
    if ramp_pass:
        clock = "vclk clk_s 0 dc 0"
    else:
        clock = "vclk clk_s 0 " + pwl_text(gated_clock(plan.windows, PERIOD, CLK_DELAY, EDGE, vdd))
    lines = [DECK_HEAD.format(title=env["SIGNOFF_CORNER"] + (" ramp pass" if ramp_pass else ""),
                              header=env["SIGNOFF_HEADER"], bias=bias_block(netlist_text), clock=clock)]

    lines.append("* selects and discharge from the sequencer's latches")
    for name in plan.events:
        lines.append(f"v{name} {name}_s 0 dc {plan.initial[name] * vdd:.4g} {pwl_text(plan.pwl(name, vdd))}")
        lines.append(f"r{name} {name}_s {name} 100")

    lines.append("\n* unit switches, shifters and the array")
    for unit in UNITS:
        data = "dhi" if DATA[unit] else "dlo"
        lines.append(f"xu_{unit} vdd vss vcm vrefp vrefn vcm sum top_{unit} bot_{unit} {data} iso_{unit}"
                     f" p1 p1b p1e p1eb p2 p2b guard lift dac_unit")
    for unit in UNITS:
        lines.append(f"xls_{unit} vdd vss vboost tst_{unit} tg_{unit} lshift")
    lines.append("* gate line of each test switch")
    for unit in UNITS:
        lines.append(f"Cwtg_{unit} tg_{unit} 0 5f")
    lines.append("xboost vdd vss clk vboost boost")
    tg = " ".join(f"tg_{u}" for u in UNITS)
    top = " ".join(f"top_{u}" for u in UNITS)
    bot = " ".join(f"bot_{u}" for u in UNITS)
    lines.append(f"xarray vss vmeas dis {tg}\n+ {top}\n+ {bot} dac_array")
    lines.append("* top-plate route of each unit and the vmeas trunk")
    for unit in UNITS:
        lines.append(f"Cwtop_{unit} top_{unit} 0 3f")
    lines.append("Cwvmeas vmeas 0 10f")

    lines.append("\n* source, comparator and its next stage")
    lines.append("xsrc vdd vss iref vmeas isrc")
    lines.append("xcmp vdd vss vmeas vref_meas clk cmp_out ib_meas meas_cmp")
    lines.append("Cwout cmp_out 0 10f")

    lines.append("\n* selected plate below vmeas, for the trip lag")
    terms = " + ".join(f"v(tst_{u}_s)*(v(vmeas)-v(top_{u}))" for u in UNITS)
    lines.append(f"blag lag 0 v = ({terms}) / {vdd:.4g}")

    lines.append("\n* node and pump holds, open during the transient and closed for .ac")
    lines.append("vhold hold_s 0 dc 0 ac 1")
    lines.append("rhold hold_s vmeas 1e15")
    lines.append(f"vbhold bhold_s 0 dc {2 * vdd:.4g}")
    lines.append(f"rbhold bhold_s vboost {'1k' if ramp_pass else '1e15'}")

    vref = env["vref_meas"]
    if ramp_pass:
        cross = []
        for unit, release, _ in plan.releases:
            cross.append(f"meas tran cross_{unit} when v(vmeas)={vref:.4g} rise=1 from={release_time(release):.7e}")
            cross.append(f"echo ramp_{unit} $&cross_{unit}")
        lines.append(RAMP_CONTROL.format(period=f"{PERIOD:.3e}", tstop=f"{tstop:.6e}",
                                         tmax=f"{RAMP_TMAX:.3e}", cross_meas="\n".join(cross)))
        return "\n".join(lines)

    lag = []
    for unit, release, _ in plan.releases:
        t_release = CLK_DELAY + release * PERIOD + 2e-9
        lag.append(f"meas tran lag_{unit} find v(lag) when v(vmeas)={vref:.4g} rise=1 from={t_release:.6e}")
        lag.append(f"echo trip_lag_{unit} $&lag_{unit}")

    ac = []
    for unit in UNITS:
        isolation = isolation_levels(unit)
        for other in UNITS:
            ac.append(f"alter viso_{other} dc = {isolation[other] * vdd:.4g}")
            ac.append(f"alter vtst_{other} dc = {vdd if other == unit else 0:.4g}")
        ac.append("op")
        ac.append(f"let gate_tg = v(tg_{unit})")
        ac.append("let gate_vmeas = v(vmeas)")
        ac.append(f"let gate_top = v(top_{unit})")
        ac.append(f"echo gate_{unit} $&gate_tg $&gate_vmeas $&gate_top")
        for k, bias in enumerate(BIAS_POINTS):
            ac.append(f"alter vhold dc = {bias}")
            ac.append(f"ac lin 1 {AC_FREQUENCY:.4g} {AC_FREQUENCY:.4g}")
            ac.append("let yin = -imag(i(vhold))")
            ac.append(f"echo acimag_{unit}_{k} $&yin")

    lines.append(DECK_CONTROL.format(
        period=f"{PERIOD:.3e}", tstop=f"{tstop:.6e}", tmax=f"{RAMP_TMAX:.3e}", settled=f"{tstop - 20 * PERIOD:.6e}",
        lag_meas="\n".join(lag), ac_runs="\n".join(ac)))
    return "\n".join(lines)


def read_log_values(text, prefix):
    values = {}
    for match in re.finditer(rf"^{prefix}(\S+)[ \t]+([^\n]+)$", text, re.M):
        fields = match.group(2).split()
        try:
            values[match.group(1)] = [float(f) for f in fields]
        except ValueError as error:
            raise BenchError(f"unreadable {prefix}{match.group(1)} line: {match.group(2)}") from error
    return values


def read_edges(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError("simulation wrote no edges.txt")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise BenchError(f"edges.txt has shape {data.shape}")
    times, values = data[:, 0], data[:, 1]
    expected = np.arange(times.size) * PERIOD
    if np.max(np.abs(times - expected)) > 1e-12:
        raise BenchError("edges.txt is not on the clock grid")
    return values


def header_params(path):
    params = {}
    for match in re.finditer(r"^\.param\s+(\w+)\s*=\s*([0-9.eE+-]+)", Path(path).read_text(), re.M):
        params[match.group(1).lower()] = float(match.group(2))
    for name in ("vdd", "vref_meas"):
        if name not in params:
            raise BenchError(f"header sets no .param {name}")
    return params


def main():
    env = environment()
    params = header_params(env["SIGNOFF_HEADER"])
    env["SIGNOFF_VDD"] = params["vdd"]
    env["vref_meas"] = params["vref_meas"]
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()
    (folder / "cells.spice").write_text(unit_caps(netlist_text))

    # ramp pass
    plan, last_edge = build_schedule()
    deck = folder / "ramp.sp"
    deck.write_text(build_deck(env, plan, last_edge * PERIOD, netlist_text, ramp_pass=True))
    cpu = run_ngspice(deck)[0]
    crossings = read_log_values((folder / "ramp.log").read_text(errors="replace"), "ramp_")
    ramps = {}
    for unit, release, _ in plan.releases:
        crossing = crossings.get(unit)
        ramps[unit] = crossing[0] - release_time(release) if crossing else float("nan")
        if not 0 < ramps[unit] < (RAMP_SPACING - 1) * PERIOD:
            raise BenchError(f"unit {unit} did not reach VREF_MEAS in the ramp pass: {crossing}")

    # The clock runs only in windows around select changes, releases and the predicted
    # trips, and rests low elsewhere. Every clock edge costs seconds of CPU time on the
    # PSP devices, and a run with the clock free would take about 18 hours.
    plan, last_edge = build_schedule(ramps)
    tstop = last_edge * PERIOD
    deck = folder / "meas.sp"
    deck.write_text(build_deck(env, plan, tstop, netlist_text))
    cpu += run_ngspice(deck)[0]
    log = (folder / "meas.log").read_text(errors="replace")

    # levels only where the clock ran, since the held latch reads nothing new elsewhere
    samples = read_edges(folder / "edges.txt")
    levels = np.zeros(samples.size, dtype=int)
    counts = {}
    miss = 0
    for unit, release, (first, last) in plan.releases:
        try:
            levels[first + 1:last + 1] = edge_levels(samples[first + 1:last + 1], env["SIGNOFF_VDD"])
            counts[unit] = count_in_window(levels, release, first, last, FRESH_CLOCKS)
        except ValueError as error:
            raise BenchError(f"unit {unit}: {error}") from error
        miss = max(miss, abs(counts[unit] - (last - AFTER_TRIP - release - 1)))

    gates = read_log_values(log, "gate_")
    imag = read_log_values(log, "acimag_")
    lags = read_log_values(log, "trip_lag_")
    vdd = env["SIGNOFF_VDD"]
    node = {}
    for unit in UNITS:
        gate = gates.get(unit)
        if not gate or gate[0] < 1.5 * vdd or abs(gate[2] - gate[1]) > 1e-3:
            raise BenchError(f"unit {unit} not selected in its .ac state: {gate}")
        caps = []
        for k in range(len(BIAS_POINTS)):
            value = imag.get(f"{unit}_{k}")
            if not value:
                raise BenchError(f"no .ac result for unit {unit} at {BIAS_POINTS[k]} V")
            caps.append(capacitance_from_ac(AC_FREQUENCY, value[0]))
        node[unit] = charge_capacitance(BIAS_POINTS, caps, 0.0, BIAS_POINTS[-1])

    worst = 0.0
    for unit in UNITS:
        spare = SPARE[unit[0]]
        if unit == spare:
            continue
        count_ratio = counts[unit] / counts[spare]
        cap_ratio = node[unit] / node[spare]
        error = 100 * abs(count_ratio - cap_ratio) / cap_ratio
        worst = max(worst, error)
        print(f"count_{unit} = {counts[unit]}")
        print(f"node_cap_{unit}_ff = {node[unit] * 1e15:.4f}")
        print(f"ratio_err_{unit}_pct = {error:.4f}")
    for spare in SPARE.values():
        print(f"node_cap_{spare}_ff = {node[spare] * 1e15:.4f}")
        print(f"spare_count = {counts[spare]}")
    for unit in UNITS:
        value = lags.get(unit)
        if not value:
            raise BenchError(f"no trip lag for unit {unit}")
        print(f"trip_lag_mv = {1e3 * value[0]:.4f}")
    print(f"ratio_err_pct = {worst:.4f}")
    print(f"prediction_miss_clocks = {miss}")
    print(f"clocks_run = {clocks_run(plan.windows)}")
    print(f"clocks_nominal = {last_edge}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        fail(str(error))
