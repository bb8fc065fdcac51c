#!/usr/bin/env python3
"""Capacitor measurement on transistors: held ramps, meas_cmp's own trip level, then a gated count."""

import os
import re
import resource
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchlib import ROOT, BenchError, environment, fail, run_ngspice, write_spiceinit
from tally.chargenoise import count_noise_rms, integrated_rms, ramp_charge_rms, sweeps_needed
from tally.counts import count_in_window, edge_levels, window_miss
from tally.nodecap import stepped_charge
from tally.schedule import aimed_window, clocks_run, gated_clock, trip_edge
from tally.trip import counted_units, crossing, held_errors, probe_level, ramp_from_record

PERIOD = 50e-9
CLK_DELAY = 1e-9
EDGE = 150e-12
SELECT_DELAY = 0.3e-9
NORMAL_CLOCKS = 4
DISCHARGE_CLOCKS = 16
ABORT_AFTER = 300
ABORT_CLOCKS = 2
# The held pass moves on from each unit HELD_AFTER clocks after the ramp time that the
# stepped hold predicts, close to where the count pass moves on. The level vmeas
# reached before a discharge shifts the start of the next ramp: after 1500-clock
# ramps the next unit started 1.4 mV below one that followed the abort.
HELD_AFTER = 30
# The clock runs for the last RELEASE_CLOCKS periods of every discharge, so meas_cmp
# flips back to 0 while the discharge switch still holds vmeas. A first release clock
# after the switch had opened kicked about 1.4 mV onto the floating node at the slow
# corners, four clocks early against the held pass.
RELEASE_CLOCKS = 2
# meas_cmp trips on the real node several millivolts away from the replica probe's
# level (-2 mV at ss_hot, +4 to +9 mV at tt and ff_hot), and in the first clocks after
# a window opens it can trip early. A calibration pass therefore counts the first unit
# in a wide window, and its trip edge against the held-pass prediction aims
# the count windows, which open FRESH_CLOCKS + AIM_EARLY clocks ahead of the aimed
# trip. A trip must follow FRESH_CLOCKS fresh decisions of 0.
FRESH_CLOCKS = 12
CAL_EARLY = 10
CAL_LATE = 32
AIM_EARLY = 4
AIM_LATE = 8
RAMP_TMAX = 2e-6
LAG_BEFORE = 5e-9
SWING = 0.4
RATIO_LIMIT_PCT = 0.4
NOISE_BAND = (100.0, 1e10)
# With the pump unclocked the charge path has no well-defined operating point at
# ss_cold: ngspice fell back to a transient op, which left isrc's mirror tens of
# microseconds from settled and ran the first unit 30 % fast. A 1 TOhm shunt on every
# node (0.4 pA at vmeas, the same for every unit) lets gmin stepping converge.
OPTIONS = ".options method=gear reltol=1e-3 rshunt=1e12"

# replica node of the comparator probe: about one unit's plate behind a test switch
PROBE_PLATE = 230e-15
PROBE_SWITCH = 20e3
PROBE_NODE = 35e-15
PROBE_START = 0.36
PROBE_STOP = 0.44
PROBE_FAST = 100e-9

# Each select state holds the node at 0 V, then moves it to 0.4 V on a raised-cosine
# ramp slow enough for the guard line to follow without slewing. The charge is the
# integral of the hold current, so the ramp must have no corners and the time step is
# held short. A 0.5 us linear step on a 250 ns step limit read single units up to 0.5 %
# off, which the held-pass and count comparisons then showed as outliers.
CAP_SETTLE = 2e-6
CAP_RAMP = 2e-6
CAP_RAMP_POINTS = 24
CAP_HOLD = 1.5e-6
CAP_FALL = 0.5e-6
CAP_FALL_POINTS = 6
CAP_AVERAGE = 0.5e-6
CAP_TMAX = 100e-9
CAP_LEVELS = (SWING,)

UNITS = ["p0", "p1", "p2", "p3", "p4", "p5", "p6", "ps",
         "n0", "n1", "n2", "n3", "n4", "n5", "n6", "ns"]
SPARE = {"p": "ps", "n": "ns"}
AREA_PCT = {"p0": 2, "p1": -2, "p2": 1, "p3": -1, "p4": 0.5, "p5": -0.5, "p6": 0, "ps": 0,
            "n0": -1.5, "n1": 1.5, "n2": -0.25, "n3": 0.25, "n4": 0.75, "n5": -0.75, "n6": 0, "ns": 0}
DATA = {"p0": 1, "p1": 0, "p2": 1, "p3": 0, "p4": 1, "p5": 0, "p6": 1, "ps": 0,
        "n0": 0, "n1": 1, "n2": 0, "n3": 1, "n4": 0, "n5": 1, "n6": 0, "ns": 1}


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE value with an optional scale suffix (12.33u, 1.2e-5)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def array_body(netlist_text):
    match = re.search(r"^\.subckt dac_array .*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError("no dac_array subcircuit in the cell netlist")
    return match


def array_is_extracted(netlist_text):
    """An extracted array carries its wiring as capacitors of its own."""
    body = array_body(netlist_text).group(0)
    return re.search(r"^C\S*\s", body, re.M | re.I) is not None


def unit_caps(netlist_text):
    """The netlist with each dac_array unit's cap_cmim w set by the area table.

    Units are found by their top-plate node, so schematic and extracted arrays read alike;
    dummies, with both plates on VSS, keep their size.
    """
    match = array_body(netlist_text)
    done = []
    lines = []
    for line in match.group(0).splitlines():
        words = line.split()
        if len(words) < 4 or words[3].lower() != "cap_cmim":
            lines.append(line)
            continue
        top, bottom = words[1].lower(), words[2].lower()
        if top == "vss" and bottom == "vss":
            lines.append(line)
            continue
        unit = top[4:] if top.startswith("top_") else None
        if unit not in AREA_PCT or bottom != f"bot_{unit}":
            raise BenchError(f"unexpected capacitor {words[0]} on {words[1]} {words[2]} in dac_array")
        widths = [k for k, word in enumerate(words) if word.lower().startswith("w=")]
        if len(widths) != 1:
            raise BenchError(f"capacitor {words[0]} of unit {unit} has no single w")
        width = spice_number(words[widths[0]][2:]) * (1 + AREA_PCT[unit] / 100)
        words[widths[0]] = f"w={width:.6e}"
        done.append(unit)
        lines.append(" ".join(words))
    if sorted(done) != sorted(AREA_PCT):
        raise BenchError(f"dac_array units not found once each: {sorted(done)}")
    return netlist_text[:match.start()] + "\n".join(lines) + netlist_text[match.end():]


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

    def release(self, edge):
        self.set(edge, dis=0)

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


def build_schedule(ramps=None, counted=(), free=None, shift=0, early=AIM_EARLY, late=AIM_LATE, spacing=None,
                   known=None):
    """The test sequence from normal mode through an abort to all sixteen units.

    Without `ramps` every unit is selected in turn for the held pass, and the next one
    follows `spacing[unit]` clocks after its release.
    With each unit's held ramp time to the probe's level only the counted units are
    selected, in the sequencer's order. Each trip is aimed `shift` clocks from the one
    the ramp predicts, and its window runs from FRESH_CLOCKS + `early` clocks before the
    aimed trip to `late` clocks after it. The clock also runs for the last clocks of
    every discharge, and the next unit is selected as the window closes. A unit in
    `known` was counted in an earlier pass that is the same up to its window: it gets
    no window here, and the next unit follows `late` clocks after that trip edge. The
    `free` unit has the clock running from its release to the end of its window, and
    the sequence stops after it.
    """
    known = known or {}
    plan = Schedule()
    edge = NORMAL_CLOCKS
    plan.windows.append((0, edge))
    plan.select(edge, UNITS[0])
    release = edge + DISCHARGE_CLOCKS
    plan.release(release)
    plan.windows.append((release - RELEASE_CLOCKS, release))
    edge = release + ABORT_AFTER
    plan.select(edge)
    plan.windows.append((edge, edge + ABORT_CLOCKS))
    edge += ABORT_CLOCKS

    order = UNITS if ramps is None else [u for u in UNITS if u in counted or u == free]
    for unit in order:
        plan.select(edge, unit)
        release = edge + DISCHARGE_CLOCKS
        plan.release(release)
        if ramps is None:
            plan.releases.append((unit, release, None, None))
            edge = release + spacing[unit]
            continue
        plan.windows.append((release - RELEASE_CLOCKS, release))
        if unit in known and unit != free:
            edge = known[unit] + late
            continue
        predicted = trip_edge(release_time(release) + ramps[unit], PERIOD, CLK_DELAY)
        aim = shift.get(unit, 0) if isinstance(shift, dict) else shift
        try:
            first, last, trip = aimed_window(release, predicted, aim, FRESH_CLOCKS, early, late)
        except ValueError as error:
            raise BenchError(f"unit {unit}: {error}") from error
        plan.windows.append((release, last) if unit == free else (first, last))
        plan.releases.append((unit, release, (first, last), trip))
        edge = last
        if unit == free:
            break

    plan.select(edge)
    return plan, edge + 1


def pwl_text(points, per_line=6):
    pairs = [f"{t:.7e} {v:.4g}" for t, v in points]
    rows = [" ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line)]
    return "pwl(" + "\n+ ".join(rows) + ")"


DECK_HEAD = """\
* rocca-tally charge path, {title}
.include {header}
.include cells_area.spice
.include {root}/benches/package.spice
* reltol 1e-3 because 1e-4 doubles the CPU time of this long run
{options}

* supply and references through the package from bypassed board sources
vvdd vdd_s 0 {{vdd}}
xpkg_vdd vdd_s vdd 0 package
vvss vss 0 0
vvcm vcm_s 0 {{vcm}}
xpkg_vcm vcm_s vcm 0 package
vvrefp vrefp_s 0 {{vrefp}}
xpkg_vrefp vrefp_s vrefp 0 package
vvrefn vrefn_s 0 {{vrefn}}
xpkg_vrefn vrefn_s vrefn 0 package

* measurement pins and bias
vvref vref_s 0 {{vref_meas}}
rvref vref_s vref_meas 1k
Cpref vref_meas 0 1p
{bias_source}

* clock through its source impedance
{clock}
rclk clk_s clk 100

* comparator and the blocks that feed it, ahead of the rest so that a probe deck
* holding only these draws the same mismatch
xcmp vdd vss vmeas vref_meas clk cmp_out ib_meas dis meas_cmp
Cwout cmp_out 0 10f
{bias}
{refcap}
"""

LOOP_HOLDS = """
* int1 summing node, held at VCM by its integrator in phase 1
vvsum sum_s 0 {vcm}
rvsum sum_s sum 1k
Csum sum 0 1p

* loop switches frozen in phase 1
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1e 0 {vdd}
vp1eb p1eb 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vdhi dhi 0 {vdd}
vdlo dlo 0 0
"""


def bias_lines(netlist_text):
    """The bias cell where the library has one, else a bench current for meas_cmp."""
    if re.search(r"^\.subckt bias\s", netlist_text, re.M | re.I):
        return ("iibias vdd ibias {ibias}",
                "xbias vdd vss ibias ib_ota1 ib_ota2 ib_meas vbn_cmp bias\n"
                "* the integrator inputs that the other outputs feed, as fixed gate levels\n"
                "vota1 ib_ota1 0 {vdd-0.45}\n"
                "vota2 ib_ota2 0 {vdd-0.45}")
    return "iib_meas vdd ib_meas {ibias}", ""


def refcap_line(netlist_text):
    if re.search(r"^\.subckt refcap\s", netlist_text, re.M | re.I):
        return "xrefcap vdd 0 vrefp vrefn vcm refcap"
    return ""


def deck_head(env, netlist_text, title, clock):
    bias_source, bias = bias_lines(netlist_text)
    return DECK_HEAD.format(title=f"{env['SIGNOFF_CORNER']} {title}", header=env["SIGNOFF_HEADER"], options=OPTIONS,
                            root=ROOT, bias_source=bias_source, clock=clock, bias=bias,
                            refcap=refcap_line(netlist_text))


def select_points(changes, vdd):
    """PWL points of a select from (time, level) changes, each with a real edge."""
    points = [(0.0, changes[0][1] * vdd)]
    value = changes[0][1]
    for time, new in changes[1:]:
        if new != value:
            points += [(time, value * vdd), (time + EDGE, new * vdd)]
            value = new
    return points


def charge_path(env, selects, hold, lines):
    """The charge path and loop holds; `selects` maps each select to its PWL points."""
    vdd = env["SIGNOFF_VDD"]
    lines.append(LOOP_HOLDS)
    lines.append("* selects and discharge from the sequencer's latches")
    for name, points in selects.items():
        lines.append(f"v{name} {name}_s 0 dc {points[0][1]:.4g} {pwl_text(points)}")
        lines.append(f"r{name} {name}_s {name} 100")

    lines.append("\n* unit switches, shifters and the array")
    for unit in UNITS:
        data = "dhi" if DATA[unit] else "dlo"
        lines.append(f"xu_{unit} vdd vss vcm vrefp vrefn vcm sum top_{unit} bot_{unit} {data} iso_{unit}"
                     f" p1 p1b p1e p1eb p2 p2b guard lift dac_unit")
    for unit in UNITS:
        lines.append(f"xls_{unit} vdd vss vboost tst_{unit} tg_{unit} lshift")
    lines.append("* gate line of each test switch from its level shifter to the array")
    for unit in UNITS:
        lines.append(f"Cwtg_{unit} tg_{unit} 0 5f")
    lines.append("xguard vdd vss vmeas vbn_cmp guard lift guard_drive")
    lines.append("xboost vdd vss clk vboost boost")
    tg = " ".join(f"tg_{u}" for u in UNITS)
    top = " ".join(f"top_{u}" for u in UNITS)
    bot = " ".join(f"bot_{u}" for u in UNITS)
    lines.append(f"xarray vss vmeas dis {tg}\n+ {top}\n+ {bot} dac_array")
    if not array_is_extracted(Path(env["SIGNOFF_NETLIST"]).read_text()):
        lines.append("* top-plate route of each unit and the vmeas trunk, until the array is extracted")
        for unit in UNITS:
            lines.append(f"Cwtop_{unit} top_{unit} 0 3f")
        lines.append("Cwvmeas vmeas 0 10f")
    lines.append("\n* charge source and its pin")
    lines.append("iiref iref 0 {iref}")
    lines.append("Cpiref iref 0 1p")
    lines.append("xsrc vdd vss iref vmeas isrc")

    lines.append("\n* selected plate below vmeas, for the trip lag")
    terms = " + ".join(f"v(tst_{u}_s)*(v(vmeas)-v(top_{u}))" for u in UNITS)
    lines.append(f"blag lag 0 v = ({terms}) / {vdd:.4g}")

    lines.append("\n* node hold and the current it draws")
    lines.append(f"vhold hold_s 0 dc 0 ac 1 {hold[0]}")
    lines.append(f"rhold hold_s vmeas {hold[1]} noisy=0")
    lines.append("hsense nsense 0 vhold 1")


def select_commands(unit, vdd):
    """alter lines that put every select and isolation in the state of measuring `unit`."""
    isolation = isolation_levels(unit) if unit else {u: int(u in SPARE.values()) for u in UNITS}
    lines = []
    for other in UNITS:
        lines.append(f"alter viso_{other} dc = {isolation[other] * vdd:.4g}")
        lines.append(f"alter vtst_{other} dc = {vdd if other == unit else 0:.4g}")
    return lines


def noise_commands(vdd):
    """Current noise into the node with the spare selected, then meas_cmp's own noise and gain."""
    low, high = NOISE_BAND
    lines = select_commands(SPARE["p"], vdd)
    lines += ["alter vdis dc = 0",
              "alter vhold dc = 0.2",
              f"noise v(nsense) vhold dec 10 {low:.4g} {high:.4g}",
              "setplot previous",
              "wrdata noise_node.txt onoise_spectrum",
              f"alter vhold dc = {SWING}",
              f"noise v(xcmp.oa, xcmp.ob) vhold dec 10 {low:.4g} {high:.4g}",
              "setplot previous",
              "wrdata noise_cmp.txt onoise_spectrum inoise_spectrum"]
    return lines


def plan_selects(plan, vdd):
    return {name: plan.pwl(name, vdd) for name in plan.events}


def build_held_deck(env, plan, tstop, netlist_text):
    vdd = env["SIGNOFF_VDD"]
    lines = [deck_head(env, netlist_text, "held pass", "vclk clk_s 0 dc 0")]
    charge_path(env, plan_selects(plan, vdd), ("", "1e15"), lines)
    # The pump has no clock in this pass, so a bench source holds its reservoir.
    lines.append(f"vbhold bhold_s 0 dc {2 * vdd:.4g}")
    lines.append("rbhold bhold_s vboost 1k")
    control = ["set num_threads=1", "save v(vmeas)",
               f"tran {PERIOD:.3e} {tstop:.6e} 0 {RAMP_TMAX:.3e}",
               "set wr_singlescale", "set wr_vecnames", "wrdata held.txt v(vmeas)"]
    lines.append(".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return "\n".join(lines)


def cap_states():
    """Select states of the stepped hold, and the step edges of each, as stepped_charge takes them."""
    states = [None] + UNITS
    slot = CAP_SETTLE + len(CAP_LEVELS) * (CAP_RAMP + CAP_HOLD) + CAP_FALL
    edges = []
    for k in range(len(states)):
        t = k * slot + CAP_SETTLE
        marks = [t]
        for _ in CAP_LEVELS:
            marks += [marks[-1] + CAP_RAMP, marks[-1] + CAP_RAMP + CAP_HOLD]
        edges.append(marks)
    return states, slot, edges


def smooth_ramp(start, low, high, duration=CAP_RAMP, steps=CAP_RAMP_POINTS):
    """PWL points of a raised-cosine move from `low` to `high` over `duration` from `start`."""
    phase = np.linspace(0.0, np.pi, steps + 1)
    return [(start + duration * p / np.pi, low + (high - low) * (1 - np.cos(p)) / 2) for p in phase]


def build_cap_deck(env, netlist_text):
    """The node held by a stepping source in each select state, then .noise."""
    vdd = env["SIGNOFF_VDD"]
    states, slot, edges = cap_states()
    changes = {name: [] for name in ["dis"] + [f"iso_{u}" for u in UNITS] + [f"tst_{u}" for u in UNITS]}
    for k, state in enumerate(states):
        isolation = isolation_levels(state) if state else {u: int(u in SPARE.values()) for u in UNITS}
        start = k * slot + SELECT_DELAY
        changes["dis"].append((start, 0))
        for unit in UNITS:
            changes[f"iso_{unit}"].append((start, isolation[unit]))
            changes[f"tst_{unit}"].append((start, int(unit == state)))
    selects = {name: select_points(values, vdd) for name, values in changes.items()}
    hold = [(0.0, 0.0)]
    for marks in edges:
        level = 0.0
        for k, target in enumerate(CAP_LEVELS):
            hold += smooth_ramp(marks[2 * k], level, target)
            level = target
        # the fall back to 0 V is not measured, so it is short
        hold += smooth_ramp(marks[-1], level, 0.0, CAP_FALL, CAP_FALL_POINTS)
    lines = [deck_head(env, netlist_text, "stepped hold", "vclk clk_s 0 dc 0")]
    charge_path(env, selects, (pwl_text(hold), "1"), lines)
    lines.append(f"vbhold bhold_s 0 dc {2 * vdd:.4g}")
    lines.append("rbhold bhold_s vboost 1k")
    control = ["set num_threads=1", "save i(vhold)",
               f"tran {PERIOD:.3e} {len(states) * slot:.6e} 0 {CAP_TMAX:.3e}",
               "set wr_singlescale", "set wr_vecnames", "wrdata cap.txt i(vhold)",
               "delete all", "save all"]
    control += noise_commands(vdd)
    lines.append(".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return "\n".join(lines)


def build_count_deck(env, plan, tstop, netlist_text, record):
    vdd = env["SIGNOFF_VDD"]
    clock = "vclk clk_s 0 " + pwl_text(gated_clock(plan.windows, PERIOD, CLK_DELAY, EDGE, vdd))
    lines = [deck_head(env, netlist_text, "gated count", clock)]
    charge_path(env, plan_selects(plan, vdd), ("", "1e15"), lines)
    # On chip the pump runs every clock; here it is clocked only in the windows, so a
    # bench source holds its reservoir at the pumped level, as in the held pass.
    lines.append(f"vbhold bhold_s 0 dc {2 * vdd:.4g}")
    lines.append("rbhold bhold_s vboost 1k")
    control = ["set num_threads=1", "save v(cmp_out) v(vmeas) v(lag) v(vboost)",
               f"tran {PERIOD:.3e} {tstop:.6e} 0 {RAMP_TMAX:.3e}",
               f"meas tran vboost_mean avg v(vboost) from={tstop - 20 * PERIOD:.6e} to={tstop:.6e}",
               "set wr_singlescale", "set wr_vecnames",
               f"wrdata {record} v(cmp_out) v(vmeas) v(lag)"]
    lines.append(".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return "\n".join(lines)


def build_probe_deck(env, netlist_text, iref):
    """meas_cmp alone on a replica node that ramps through its trip at the charge rate."""
    vdd = env["SIGNOFF_VDD"]
    total = PROBE_PLATE + PROBE_NODE
    fast = total * PROBE_START / PROBE_FAST
    clocks = int((fast + total * (PROBE_STOP - PROBE_START) / iref) / PERIOD) + 2
    clock = "vclk clk_s 0 " + pwl_text(gated_clock([(0, clocks)], PERIOD, CLK_DELAY, EDGE, vdd))
    lines = [deck_head(env, netlist_text, "comparator probe", clock)]
    lines.append(f"""
* discharge released, as during a count
vdis dis 0 0

* replica charge node from a bench current
iprobe 0 plate pwl(0 0 {EDGE:.4g} {PROBE_FAST:.4g} {fast:.6e} {PROBE_FAST:.4g} {fast + EDGE:.6e} {iref:.4g})
Cplate plate 0 {PROBE_PLATE:.4g}
rswitch plate vmeas {PROBE_SWITCH:.4g}
Cnode vmeas 0 {PROBE_NODE:.4g}
* discharged at the start, as the discharge switch leaves it
.ic v(plate)=0 v(vmeas)=0
.control
set num_threads=1
save v(cmp_out) v(plate)
tran {PERIOD:.3e} {(clocks + 1) * PERIOD:.6e} 0 {PERIOD / 10:.3e}
set wr_singlescale
set wr_vecnames
wrdata probe.txt v(cmp_out) v(plate)
.endc
.end
""")
    return "\n".join(lines), fast, clocks


def read_columns(path, count):
    """Columns of a wrdata file with one scale column and `count` vectors."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"simulation wrote no {path.name}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name} is not a table: {error}") from error
    if data.shape[1] != count + 1 or data.shape[0] < 2:
        raise BenchError(f"{path.name} has shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds values that are not finite")
    return [data[:, k] for k in range(count + 1)]


def edge_samples(times, values, edges):
    """Values just before each rising edge k, at k periods, where the sequencer reads."""
    at = np.asarray(edges) * PERIOD
    if at[-1] > times[-1] + 1e-12:
        raise BenchError("record ends before the last edge")
    return np.interp(at, times, values)


def fall_time(edge):
    return CLK_DELAY + edge * PERIOD + PERIOD / 2


def header_params(path):
    params = {}
    for match in re.finditer(r"^\.param\s+(\w+)\s*=\s*([0-9.eE+-]+)", Path(path).read_text(), re.M):
        params[match.group(1).lower()] = float(match.group(2))
    for name in ("vdd", "vref_meas", "iref"):
        if name not in params:
            raise BenchError(f"header sets no .param {name}")
    return params


def header_temperature(path):
    match = re.search(r"^\.temp\s+([0-9.eE+-]+)", Path(path).read_text(), re.M)
    if not match:
        raise BenchError("header sets no .temp")
    return float(match.group(1))


def held_spacing(node, currents, level):
    """Clocks from each release to the next select in the held pass, from the stepped hold."""
    spacing = {}
    for unit in UNITS:
        if not currents[unit] > 0:
            raise BenchError(f"no charge current into the node with {unit} selected")
        ramp = node[unit] * level / currents[unit]
        spacing[unit] = int(np.ceil(ramp / PERIOD)) + HELD_AFTER
    return spacing


def stepped_hold(folder):
    """Node capacitance of each unit and the node current at 0.4 V in every select state."""
    times, current = read_columns(folder / "cap.txt", 1)
    states, _, edges = cap_states()
    node, currents = {}, {}
    for state, marks in zip(states, edges):
        try:
            charge, flats = stepped_charge(times, current, marks, CAP_AVERAGE)
        except ValueError as error:
            raise BenchError(f"stepped hold of {state or 'no unit'}: {error}") from error
        currents[state or "none"] = flats[-1]
        if state:
            node[state] = -charge / SWING
            if not 100e-15 < node[state] < 1e-12:
                raise BenchError(f"unit {state} node capacitance {node[state]:.3e} F is not a unit's")
    return node, currents


def run_deck(deck):
    """One ngspice run, retried on a stalled time step with reltol 1e-4, then first-order gear.

    The stalls are a NaN from the MOS model reached by a Newton iterate, in the guard
    line's recovery after a select and at latch decisions taken with meas_cmp's preamp
    balanced. At ss_cold most fall 0.36 to 0.40 us after a select, as the discharge
    ends, and stay there on first-order gear, while reltol 1e-4 has passed them. The
    trapezoidal rule's ringing makes such iterates likelier, so it is no retry.
    """
    try:
        run_ngspice(deck)
        return
    except BenchError as error:
        if "Timestep too small" not in str(error):
            raise
        failure = error
    text = deck.read_text()
    found = re.search(r"^\.options method=gear .*$", text, re.M)
    if not found:
        raise BenchError(f"{deck.name} has no options line to retry with") from failure
    tight = re.sub(r"reltol=[0-9.eE+-]+", "reltol=1e-4", found.group(0))
    retries = (("tight", tight), ("euler", f"{found.group(0)} maxord=1"))
    for name, options in retries:
        retry = deck.with_name(f"{deck.stem}_{name}.sp")
        retry.write_text(text.replace(found.group(0), options, 1))
        try:
            run_ngspice(retry)
        except BenchError as error:
            if "Timestep too small" not in str(error):
                raise
            failure = error
            continue
        print(f"retry_{deck.stem} = {name}")
        return
    raise failure


def probe_trip_level(env, folder, netlist_text, iref):
    """meas_cmp's trip level on the replica node."""
    text, fast, clocks = build_probe_deck(env, netlist_text, iref)
    deck = folder / "probe.sp"
    deck.write_text(text)
    run_deck(deck)
    times, out, plate = read_columns(folder / "probe.txt", 2)
    edges = np.arange(clocks + 1)
    levels = edge_levels(edge_samples(times, out, edges), env["SIGNOFF_VDD"])
    falls = np.interp(fall_time(edges[:-1]), times, plate)
    settled = int(np.ceil((fast + 20 * PERIOD) / PERIOD))
    try:
        level, _ = probe_level(levels, falls, settled)
    except ValueError as error:
        raise BenchError(f"comparator probe: {error}") from error
    return level


def charge_noise(folder, ramp, capacitance, temperature):
    """Count noise of one sweep from the .noise spectra: charge on the node and meas_cmp's input."""
    frequency, node_density = read_columns(folder / "noise_node.txt", 1)
    cmp_frequency, output, referred = read_columns(folder / "noise_cmp.txt", 2)
    if not referred[0] > 0:
        raise BenchError("meas_cmp has no input-referred noise at the lowest frequency")
    gain = output[0] / referred[0]
    charge = ramp_charge_rms(frequency, node_density, ramp)
    threshold = integrated_rms(cmp_frequency, output) / gain
    current = capacitance * SWING / ramp
    counts = count_noise_rms(charge, threshold, capacitance, current, PERIOD, temperature)
    return counts, charge, threshold


def count_pass(env, folder, netlist_text, ramps, level, counted, free, name, shift, early, late, known=None):
    """Counts of the `counted` units from a gated run aimed `shift` clocks off the held pass.

    For every unit that trips inside its window, `shifts` holds its trip edge against the
    held-pass prediction and `offsets` against the edge that reads the first decision
    after the run's own ramp crosses `level`. A unit whose trip is not read inside its
    window has no count and is listed in `missed`.
    """
    vdd = env["SIGNOFF_VDD"]
    plan, last_edge = build_schedule(ramps, counted, free, shift, early, late, known=known)
    deck = folder / f"{name}.sp"
    deck.write_text(build_count_deck(env, plan, last_edge * PERIOD, netlist_text, f"{name}.txt"))
    run_deck(deck)
    times, out, vmeas, lag = read_columns(folder / f"{name}.txt", 3)

    samples = edge_samples(times, out, np.arange(last_edge + 1))
    levels = np.zeros(samples.size, dtype=int)
    result = SimpleNamespace(counts={}, trips={}, missed={}, shifts={}, offsets={},
                             plan=plan, last_edge=last_edge, times=times, lag=lag)
    for unit, release, (first, last), aimed in plan.releases:
        if unit not in counted:
            continue
        start = release + 1 if unit == free else first + 1
        try:
            levels[start:last + 1] = edge_levels(samples[start:last + 1], vdd)
            if unit == free:
                ones = np.flatnonzero(levels[start:last + 1] == 1)
                if not ones.size:
                    raise ValueError(f"no trip between release {release} and edge {last}")
                count = int(ones[0])
            else:
                count = count_in_window(levels, release, first, last, FRESH_CLOCKS)
        except ValueError as error:
            result.missed[unit] = window_miss(levels, first, last, FRESH_CLOCKS) if unit != free else 1
            print(f"note: unit {unit} in the {name} pass: {error}")
            continue
        try:
            own = ramp_from_record(times, vmeas, level, release_time(release) + EDGE, release_time(first)) + EDGE
        except ValueError as error:
            raise BenchError(f"unit {unit} in the {name} pass: {error}") from error
        trip = release + 1 + count
        result.counts[unit] = count
        result.trips[unit] = trip
        result.shifts[unit] = trip - (aimed - (shift.get(unit, 0) if isinstance(shift, dict) else shift))
        result.offsets[unit] = trip - trip_edge(release_time(release) + own, PERIOD, CLK_DELAY)
    return result


def calibrate(env, folder, netlist_text, ramps, level):
    """The first unit counted in a wide window, and its trip edge against the held pass.

    The first unit follows the abort in the held, calibration and count passes alike,
    so its in-situ trip aims the count windows of every unit. The count pass is the
    same as this one up to the window, so this count stands for the first unit.
    """
    unit = UNITS[0]
    result = count_pass(env, folder, netlist_text, ramps, level, [unit], None, "cal", 0, CAL_EARLY, CAL_LATE)
    if unit not in result.shifts:
        raise BenchError(f"calibration: unit {unit} did not trip inside its window of "
                         f"{FRESH_CLOCKS + CAL_EARLY} clocks ahead of and {CAL_LATE} after its held-pass prediction")
    return result


def aimed_count(env, folder, netlist_text, ramps, level, counted, free, name, cal):
    """A count pass aimed by the calibration, repeated once where a trip fell outside its window.

    A unit that missed is aimed again one window span later or earlier, the others as
    before. The calibration's own counts join the result.
    """
    shift = next(iter(cal.shifts.values()))
    known = {} if free else dict(cal.trips)

    def one(pass_name, aim):
        result = count_pass(env, folder, netlist_text, ramps, level, counted, free, pass_name, aim,
                            AIM_EARLY, AIM_LATE, known)
        for unit in known:
            if unit in counted:
                for table in ("counts", "trips", "shifts", "offsets"):
                    getattr(result, table)[unit] = getattr(cal, table)[unit]
        return result

    result = one(name, shift)
    if not result.missed:
        return result
    span = AIM_EARLY + AIM_LATE
    aims = {unit: shift + direction * span for unit, direction in result.missed.items()}
    print(f"aimed_again_{name} = {len(result.missed)}")
    for unit, aim in aims.items():
        print(f"aim_again_{unit}_clocks = {aim}")
    result = one(f"{name}_aimed", aims | {u: shift for u in counted if u not in aims})
    if result.missed:
        raise BenchError(f"trips outside their windows after aiming again: {sorted(result.missed)}")
    return result


def main():
    env = environment()
    params = header_params(env["SIGNOFF_HEADER"])
    env["SIGNOFF_VDD"] = vdd = params["vdd"]
    vref = params["vref_meas"]
    temperature = header_temperature(env["SIGNOFF_HEADER"])
    free = os.environ.get("MEAS_FREE", "") or None
    if free is not None and free not in UNITS:
        raise BenchError(f"MEAS_FREE names no unit: {free}")
    count_all = os.environ.get("MEAS_UNITS", "") == "all"
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()
    (folder / "cells_area.spice").write_text(unit_caps(netlist_text))

    # comparator trip level
    level = probe_trip_level(env, folder, netlist_text, params["iref"])
    print(f"cmp_trip_offset_mv = {1e3 * (level - vref):.3f}")

    # stepped hold, then the held ramps spaced by what it predicts
    cap_deck, held_deck = folder / "cap.sp", folder / "held.sp"
    cap_deck.write_text(build_cap_deck(env, netlist_text))
    run_deck(cap_deck)
    node, currents = stepped_hold(folder)
    spacing = held_spacing(node, currents, level)
    plan, last_edge = build_schedule(spacing=spacing)
    held_deck.write_text(build_held_deck(env, plan, last_edge * PERIOD, netlist_text))
    run_deck(held_deck)
    times, vmeas = read_columns(folder / "held.txt", 1)
    ramps = {}
    for unit, release, _, _ in plan.releases:
        try:
            ramps[unit] = crossing(times, vmeas, level, release_time(release) + EDGE) - release_time(release)
        except ValueError as error:
            raise BenchError(f"unit {unit} in the held pass: {error}") from error
        if not 0 < ramps[unit] < (spacing[unit] - 1) * PERIOD:
            raise BenchError(f"unit {unit} reached the trip level only after {ramps[unit]:.3e} s")
    held = held_errors(ramps, node, SPARE)

    # in-situ trip against the held pass, then the gated count
    cal = calibrate(env, folder, netlist_text, ramps, level)
    shift = cal.shifts[UNITS[0]]
    print(f"cal_shift_clocks = {shift}")
    print(f"cal_offset_clocks = {cal.offsets[UNITS[0]]}")
    counted = list(UNITS) if count_all else counted_units(UNITS, held, SPARE)
    if free is not None and free not in counted:
        counted = [u for u in UNITS if u in counted or u == free]
    result = aimed_count(env, folder, netlist_text, ramps, level, counted, None, "count", cal)
    counts, trips = result.counts, result.trips

    worst = 0.0
    for unit in UNITS:
        spare = SPARE[unit[0]]
        print(f"leak_{unit}_pa = {1e12 * (currents['none'] - currents[unit]):.2f}")
        print(f"node_cap_{unit}_ff = {node[unit] * 1e15:.4f}")
        if unit != spare:
            print(f"held_err_{unit}_pct = {held[unit]:.4f}")
        if unit not in counted:
            continue
        print(f"count_{unit} = {counts[unit]}")
        if unit == spare:
            print(f"spare_count = {counts[unit]}")
            continue
        cap_ratio = node[unit] / node[spare]
        error = 100 * abs(counts[unit] / counts[spare] - cap_ratio) / cap_ratio
        worst = max(worst, error)
        print(f"ratio_err_{unit}_pct = {error:.4f}")
    print(f"node_current_na = {1e9 * currents['none']:.4f}")

    # Within a clock meas_cmp kicks vmeas away from the plate and back; five nanoseconds
    # before the latch edge the kick has settled and only the switch drop is left.
    for unit in counted:
        source = cal if unit in cal.counts else result
        times, lag = source.times, source.lag
        decision = fall_time(trips[unit] - 1)
        period = (times >= decision - PERIOD / 2 - 1e-9) & (times <= decision + PERIOD / 2 - 1e-9)
        print(f"trip_lag_{unit}_mv = {1e3 * np.interp(decision, times, lag):.4f}")
        print(f"settled_lag_{unit}_mv = {1e3 * np.interp(decision - LAG_BEFORE, times, lag):.4f}")
        print(f"kick_lag_{unit}_mv = {1e3 * np.ptp(lag[period]):.4f}")

    spare = SPARE["p"]
    noise, charge, threshold = charge_noise(folder, ramps[spare], node[spare], temperature)
    print(f"charge_noise_fc_rms = {1e15 * charge:.4f}")
    print(f"cmp_noise_uv_rms = {1e6 * threshold:.2f}")
    print(f"charge_noise_counts_rms = {noise:.3f}")
    print(f"sweeps_for_0p4pct = {sweeps_needed(noise, counts[spare], RATIO_LIMIT_PCT)}")
    print(f"ratio_err_pct = {worst:.4f}")
    for unit in counted:
        print(f"trip_shift_{unit}_clocks = {result.shifts[unit]}")
    print(f"aim_miss_clocks = {max(abs(value - shift) for value in result.shifts.values())}")
    print(f"trip_offset_clocks_median = {np.median(list(result.offsets.values())):.1f}")
    print(f"clocks_run = {clocks_run(result.plan.windows)}")
    print(f"cal_clocks_run = {clocks_run(cal.plan.windows)}")
    print(f"clocks_nominal = {result.last_edge}")

    # one unit with the clock free through its whole ramp
    if free is not None:
        free_result = aimed_count(env, folder, netlist_text, ramps, level, [free], free, "free", cal)
        free_counts, free_plan = free_result.counts, free_result.plan
        print(f"free_count_{free} = {free_counts[free]}")
        print(f"gated_count_{free} = {counts[free]}")
        print(f"free_minus_gated_{free} = {free_counts[free] - counts[free]}")
        print(f"free_clocks_run = {clocks_run(free_plan.windows)}")
    # every ngspice run of this bench, a retried one too, and the bench itself
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        fail(str(error))
