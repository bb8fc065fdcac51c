#!/usr/bin/env python3
"""Whole-circuit run: rocca-tally on transistors with the sequencer in Icarus."""

import argparse
import os
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from benchlib import (ROOT, BenchError, environment, fail, read_wrdata, run_ngspice, solver_profile,
                      stdcell_supplement, transient_statistics, write_spiceinit)
from tally.codes import START_CLOCKS, first_full_output, thermometer_codes
from tally.decimate import track_error_pct
from tally.power import mean_power_mw

PERIOD = 50e-9
CLOCKS = 256
TONE_BIN = 5
AMPLITUDE = 0.15
# Supply and references ramp over a microsecond. Over a 100 ns ramp the logic could not follow
# below about 0.5 V, and its nodes resolved all at once near 0.55 V, where one Newton step
# threw the iterate far off and the MOS model returned NaN.
RAMP = 1e-6
# the sequencer leaves reset, then the clock starts, once the supply is up
RESET_RELEASE = RAMP + 20e-9
CLK_DELAY = RAMP + 51e-9
# A second step sequence for the same circuit: a run that completes only under one sequence
# completes by luck, so make steps runs every corner under this one too.
STEPS = {"default": {"reltol": 2e-3, "clk_delay": CLK_DELAY},
         "perturbed": {"reltol": 1.5e-3, "clk_delay": CLK_DELAY + 0.3e-9}}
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
.include {root}/benches/package.spice
.model seq_cosim d_cosim(simulation="ivlng" sim_args=["seq.vvp"])
* Second-order gear, because under the trapezoidal rule the internal nodes of the kit devices
* ring from step to step, and a Newton iterate thrown far off makes the PSP model return NaN at a
* latch edge, from which ngspice does not recover.
* KLU takes the same steps and iterations as the default solver here, with a cheaper factorization.
.options reltol={reltol} method=gear maxord=2 klu

* supply and references through the package from bypassed board sources
* Supply and references ramp up together before the clock starts, because the whole circuit has no
* DC operating point that ngspice can find and a step into the decoupling rings the bond wires.
vvdd vdd_s 0 pwl(0 0 {ramp} {{vdd}})
xpkg_vdd vdd_s vdd 0 package
vvrefp vrefp_s 0 pwl(0 0 {ramp} {{vrefp}})
xpkg_vrefp vrefp_s vrefp 0 package
vvrefn vrefn_s 0 pwl(0 0 {ramp} {{vrefn}})
xpkg_vrefn vrefn_s vrefn 0 package
vvcm vcm_s 0 pwl(0 0 {ramp} {{vcm}})
xpkg_vcm vcm_s vcm 0 package
iibias vdd ibias {{ibias}}
iiref iref 0 {{iref}}
vvmeas vmeas_s 0 {{vref_meas}}
rvmeas vmeas_s vref_meas 1k

* pad and ESD capacitance of the signal pins, estimated
cpad_inp inp 0 1p
cpad_inn inn 0 1p

* input tone and clock through their source impedance
vinp inp_s 0 sin({{vcm}} {amplitude} {fin} 0 0 0)
rinp inp_s inp 100
vinn inn_s 0 sin({{vcm}} {amplitude} {fin} 0 0 180)
rinn inn_s inn 100
vclk clk_s 0 pulse(0 {{vdd}} {clk_delay} 100p 100p {high} {period})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {reset} 0 {reset_end} {{vdd}})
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
tran 50p {tstop} 0 1n uic
set wr_singlescale
set wr_vecnames
wrdata {data} v(clk) v(inp_s) v(inn_s) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
+ v(vdd) v(vrefp) v(vrefn) v(vcm) i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) v(xip.sel0) v(xip.dis)
rusage all
quit
.endc
.end
"""


def build_deck(folder, env, title, test_mode, clocks, steps):
    netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
    levels = [(ROOT / "spice" / name).read_text() for name in ("modulator.spice", "rocca_tally.spice")]
    extra = folder / "stdcells.spice"
    extra.write_text("* kit standard cells used above the leaf cells\n" + stdcell_supplement(netlist, *levels))
    clk_delay = steps["clk_delay"]
    if test_mode:
        rise = clk_delay + TEST_CLOCK * PERIOD + 9e-9
        test_pwl = f"pwl(0 0 {rise:.4e} 0 {rise + 2e-10:.4e} {{vdd}})"
    else:
        test_pwl = "dc 0"
    tag = "test" if test_mode else "normal"
    deck = DECK.format(
        title=title, header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], extra=extra,
        root=ROOT, amplitude=AMPLITUDE, fin=TONE_BIN / (CLOCKS * PERIOD), clk_delay=clk_delay,
        high=PERIOD / 2 - 100e-12, period=PERIOD, test_pwl=test_pwl, reltol=steps["reltol"],
        ramp=f"{RAMP:.4e}", reset=f"{RESET_RELEASE:.4e}", reset_end=f"{RESET_RELEASE + 0.2e-9:.4e}",
        tstop=clocks * PERIOD + clk_delay + 2e-9, data=f"{tag}.txt",
    )
    path = folder / f"{tag}.sp"
    path.write_text(deck)
    return path, folder / f"{tag}.txt"


def sample(time, wave, instants):
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise BenchError("sampling instant outside the run")
    return np.interp(instants, time, wave)


def analyse(data, vdd, clocks, clk_delay=CLK_DELAY):
    time = data["time"]
    rises = clk_delay + PERIOD * np.arange(1, clocks + 1)
    falls = clk_delay + PERIOD * np.arange(clocks) + PERIOD / 2

    # codes read just before each rising edge, inputs at the sampling instant of the same cycle
    bits = np.array([sample(time, data[f"v({pin})"], rises - 1e-9) for pin in CODE_PINS])
    try:
        codes, bubbles = thermometer_codes(bits, vdd, START_CLOCKS)
    except ValueError as error:
        raise BenchError(str(error))
    inputs = sample(time, data["v(inp_s)"] - data["v(inn_s)"], falls - 0.5e-9)
    error = track_error_pct(codes, inputs, drop=first_full_output(START_CLOCKS))

    pins = {}
    for name in SUPPLIES:
        pins[name] = (data[f"v({name})"], -data[f"i(v{name})"])
    power = mean_power_mw(time, pins, clk_delay + PERIOD * clocks / 2, clk_delay + PERIOD * clocks)
    return error, power, codes, inputs, bubbles


def supply_at_latch(data, clocks, clk_delay=CLK_DELAY):
    """VDD at the pad just before each latch edge, and its lowest point in the 2 ns after."""
    time, supply = data["time"], data["v(vdd)"]
    falls = clk_delay + PERIOD * np.arange(START_CLOCKS, clocks) + PERIOD / 2
    before = sample(time, supply, falls - 0.2e-9)
    lowest = np.array([np.min(supply[(time >= t) & (time <= t + 2e-9)]) for t in falls])
    return falls, before, lowest


def prepare_folder():
    """The corner from signoff, with the sequencer image and model set-up in the run folder."""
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
    return env, folder, vdd


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--clocks", type=int, default=int(os.environ.get("MODULATOR_CLOCKS", CLOCKS)),
                        help="shorter runs while designing; sign-off takes the default")
    parser.add_argument("--steps", choices=sorted(STEPS), default=os.environ.get("MODULATOR_STEPS", "default"),
                        help="step sequence; sign-off takes the default")
    arguments = parser.parse_args()
    clocks, steps = arguments.clocks, STEPS[arguments.steps]
    if clocks < START_CLOCKS + 3 * 20:
        raise BenchError(f"{clocks} clocks leave too few decimated outputs after the start-up")

    env, folder, vdd = prepare_folder()

    # the tt test-mode run goes side by side with the plain one
    runs = [False, True] if env["SIGNOFF_CORNER"] == "tt" else [False]
    built = [build_deck(folder, env, env["SIGNOFF_CORNER"], test_mode, clocks, steps) for test_mode in runs]
    seconds = run_ngspice(*[deck for deck, _ in built])
    for test_mode, (deck, data_path), cpu in zip(runs, built, seconds):
        data = read_wrdata(data_path, [f"v({p})" for p in CODE_PINS] + [
            "v(clk)", "v(inp_s)", "v(inn_s)", "v(xip.sel0)", "v(xip.dis)",
            *[f"v({s})" for s in SUPPLIES], *[f"i(v{s})" for s in SUPPLIES]])
        error, power, codes, inputs, bubbles = analyse(data, vdd, clocks, steps["clk_delay"])
        np.savetxt(folder / (deck.stem + "_samples.txt"), np.column_stack([codes, inputs]),
                   fmt=["%d", "%.6e"], header="code input_diff_v")
        points, iterations = transient_statistics(deck.with_suffix(".log"))
        rejected, load_share = solver_profile(deck.with_suffix(".log"))
        tag = "test_mode_" if test_mode else ""
        if test_mode:
            late = data["time"] > steps["clk_delay"] + TEST_CLOCK * PERIOD
            if np.max(data["v(xip.sel0)"][late]) < 0.5 * vdd:
                raise BenchError("TEST_EN was raised but unit P0 was never selected")
            print(f"test_mode_err_pct = {error:.4f}")
        else:
            falls, before, lowest = supply_at_latch(data, clocks, steps["clk_delay"])
            np.savetxt(folder / "vdd_at_latch.txt", np.column_stack([falls, before, lowest]),
                       fmt="%.6e", header="latch_edge_s vdd_before_v vdd_lowest_after_v")
            print(f"track_err_pct = {error:.4f}")
            print(f"power_mw = {power:.4f}")
            print(f"code_bubbles = {bubbles}")
            print(f"vdd_latch_min_v = {np.min(before):.4f}")
            print(f"vdd_latch_max_v = {np.max(before):.4f}")
            print(f"vdd_latch_dip_mv = {1e3 * np.max(before - lowest):.2f}")
        print(f"{tag}step_reltol = {steps['reltol']:.2e}")
        print(f"{tag}clock_start_ns = {1e9 * steps['clk_delay']:.2f}")
        print(f"{tag}cpu_s = {cpu:.1f}")
        print(f"{tag}cpu_s_per_clock = {cpu / clocks:.2f}")
        print(f"{tag}points_per_clock = {points / clocks:.1f}")
        print(f"{tag}iterations_per_point = {iterations / points:.2f}")
        print(f"{tag}rejected_per_clock = {rejected / clocks:.1f}")
        print(f"{tag}device_load_share = {load_share:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
