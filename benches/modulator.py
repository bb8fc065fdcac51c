#!/usr/bin/env python3
"""Whole-circuit run: rocca-tally on transistors with the sequencer in Icarus."""

import os
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchlib import (ROOT, BenchError, environment, fail, read_wrdata, run_ngspice,
                      stdcell_supplement, write_spiceinit)
from tally.decimate import track_error_pct
from tally.power import mean_power_mw

PERIOD = 50e-9
CLOCKS = 256
TONE_BIN = 5
AMPLITUDE = 0.15
CLK_DELAY = 1e-9
TEST_CLOCK = 64
CODE_PINS = [f"d{k}" for k in range(7)]
SUPPLIES = ["vdd", "vrefp", "vrefn", "vcm"]

DECK = """\
* rocca-tally whole circuit, {title}
.include {header}
.include {netlist}
.include {extra}
.include {root}/spice/modulator.spice
.include {root}/spice/rocca_tally.spice
.model seq_cosim d_cosim(simulation="ivlng" sim_args=["seq.vvp"])
.options reltol=2e-3

* supply and references at the pins
* The supply ramps up with the clock running: the whole circuit has no DC operating point
* that ngspice can find, and a step from zero stalls the time step at the references.
vvdd vdd 0 pwl(0 0 100n {{vdd}})
vvrefp vrefp_s 0 {{vrefp}}
rvrefp vrefp_s vrefp 5
vvrefn vrefn_s 0 {{vrefn}}
rvrefn vrefn_s vrefn 5
vvcm vcm_s 0 {{vcm}}
rvcm vcm_s vcm 5
iibias vdd ibias {{ibias}}
iiref iref 0 {{iref}}
vvmeas vmeas_s 0 {{vref_meas}}
rvmeas vmeas_s vref_meas 1k

* pad and ESD capacitance, estimated
* Without it a reference pin is held by 5 ohm alone, and the DAC switching stalls the time step there.
cpad_vrefp vrefp 0 1p
cpad_vrefn vrefn 0 1p
cpad_vcm vcm 0 1p
cpad_inp inp 0 1p
cpad_inn inn 0 1p

* input tone and clock through their source impedance
vinp inp_s 0 sin({{vcm}} {amplitude} {fin} 0 0 0)
rinp inp_s inp 100
vinn inn_s 0 sin({{vcm}} {amplitude} {fin} 0 0 180)
rinn inn_s inn 100
vclk clk_s 0 pulse(0 {{vdd}} {clk_delay} 100p 100p {high} {period})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 30n 0 30.2n {{vdd}})
rrst rst_s rst_n 1k
vten ten_s 0 {test_pwl}
rten ten_s test_en 1k

xip vdd 0 inp inn vrefp vrefn vcm ibias clk d0 d1 d2 d3 d4 d5 d6
+ test_en rst_n iref vref_meas sdo valid done rocca_tally
cd0 d0 0 50f
cd1 d1 0 50f
cd2 d2 0 50f
cd3 d3 0 50f
cd4 d4 0 50f
cd5 d5 0 50f
cd6 d6 0 50f
csdo sdo 0 50f
cvalid valid 0 50f
cdone done 0 50f

.control
save v(clk) v(inp_s) v(inn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
+ v(vdd) v(vrefp) v(vrefn) v(vcm) i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) v(xip.sel0) v(xip.dis)
* XSPICE would cut trtol to 1 for the whole circuit, doubling the time points.
set xtrtol=7
tran 50p {tstop} 0 2.5n uic
set wr_singlescale
set wr_vecnames
wrdata {data} v(clk) v(inp_s) v(inn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
+ v(vdd) v(vrefp) v(vrefn) v(vcm) i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) v(xip.sel0) v(xip.dis)
quit
.endc
.end
"""


def build_deck(folder, env, title, test_mode):
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    levels = [(ROOT / "spice" / name).read_text() for name in ("modulator.spice", "rocca_tally.spice")]
    extra = folder / "stdcells.spice"
    extra.write_text("* kit standard cells used above the leaf cells\n" + stdcell_supplement(netlist, *levels))
    if test_mode:
        rise = TEST_CLOCK * PERIOD + 10e-9
        test_pwl = f"pwl(0 0 {rise:.4e} 0 {rise + 2e-10:.4e} {{vdd}})"
    else:
        test_pwl = "dc 0"
    tag = "test" if test_mode else "normal"
    deck = DECK.format(
        title=title, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], extra=extra,
        root=ROOT, amplitude=AMPLITUDE, fin=TONE_BIN / (CLOCKS * PERIOD), clk_delay=CLK_DELAY,
        high=PERIOD / 2 - 100e-12, period=PERIOD, test_pwl=test_pwl,
        tstop=CLOCKS * PERIOD + CLK_DELAY + 2e-9, data=f"{tag}.txt",
    )
    path = folder / f"{tag}.sp"
    path.write_text(deck)
    return path, folder / f"{tag}.txt"


def sample(time, wave, instants):
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise BenchError("sampling instant outside the run")
    return np.interp(instants, time, wave)


def analyse(data, vdd):
    time = data["time"]
    rises = CLK_DELAY + PERIOD * np.arange(1, CLOCKS + 1)
    falls = CLK_DELAY + PERIOD * np.arange(CLOCKS) + PERIOD / 2

    # codes read just before each rising edge, inputs at the sampling instant of the same cycle
    bits = np.array([sample(time, data[f"v({pin})"], rises - 1e-9) for pin in CODE_PINS])
    if np.any((bits > 0.2 * vdd) & (bits < 0.8 * vdd)):
        raise BenchError("a code pin sits between the logic levels when it is read")
    codes = np.sum(bits > 0.5 * vdd, axis=0)
    thermometer = bits > 0.5 * vdd
    bubbles = int(np.sum(thermometer[1:] & ~thermometer[:-1]))
    inputs = sample(time, data["v(inp_s)"] - data["v(inn_s)"], falls - 0.5e-9)
    error = track_error_pct(codes, inputs)

    pins = {}
    for name in SUPPLIES:
        pins[name] = (data[f"v({name})"], -data[f"i(v{name})"])
    power = mean_power_mw(time, pins, CLK_DELAY + PERIOD * CLOCKS / 2, CLK_DELAY + PERIOD * CLOCKS)
    return error, power, codes, inputs, bubbles


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = env["SIGNOFF_VDD"]
    if not np.isfinite(vdd):
        raise BenchError("SIGNOFF_VDD unset")
    image = ROOT / "build/rtl/seq.vvp"
    if not image.is_file():
        raise BenchError(f"{image} missing; run make rtl")
    shutil.copy(image, folder / "seq.vvp")
    write_spiceinit(folder)

    # the tt test-mode run goes side by side with the plain one
    runs = [False, True] if env["SIGNOFF_CORNER"] == "tt" else [False]
    built = [build_deck(folder, env, env["SIGNOFF_CORNER"], test_mode) for test_mode in runs]
    seconds = run_ngspice(*[deck for deck, _ in built])
    for test_mode, (deck, data_path), cpu in zip(runs, built, seconds):
        data = read_wrdata(data_path, [f"v({p})" for p in CODE_PINS] + [
            "v(clk)", "v(inp_s)", "v(inn_s)", "v(xip.sel0)", "v(xip.dis)",
            *[f"v({s})" for s in SUPPLIES], *[f"i(v{s})" for s in SUPPLIES]])
        error, power, codes, inputs, bubbles = analyse(data, vdd)
        np.savetxt(folder / (deck.stem + "_samples.txt"), np.column_stack([codes, inputs]),
                   fmt=["%d", "%.6e"], header="code input_diff_v")
        if test_mode:
            late = data["time"] > TEST_CLOCK * PERIOD
            if np.max(data["v(xip.sel0)"][late]) < 0.5 * vdd:
                raise BenchError("TEST_EN was raised but unit P0 was never selected")
            print(f"test_mode_err_pct = {error:.4f}")
            print(f"test_mode_cpu_s = {cpu:.1f}")
        else:
            print(f"track_err_pct = {error:.4f}")
            print(f"power_mw = {power:.4f}")
            print(f"code_bubbles = {bubbles}")
            print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
