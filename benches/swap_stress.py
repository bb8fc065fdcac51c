#!/usr/bin/env python3
"""Whole circuit with the spare swapped in and out while converting, against frozen selects."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import modulator
from benchlib import BenchError, fail, read_wrdata, run_ngspice, transient_statistics
from tally.codes import START_CLOCKS, first_full_output
from tally.decimate import code_to_level, sinc2

PERIOD = modulator.PERIOD
CLK_DELAY = modulator.CLK_DELAY
CLOCKS = 400

# A raised charge current completes a unit in about 60 clocks (270 fF to 0.4 V at 36 nA),
# so one run holds two unit returns, an abort in a count and a reset in phase 2.
STRESS_IREF = 36e-9
TEST_RISE = 40
ABORT = 225
TEST_AGAIN = 250
RESET = 290
RESET_CLOCKS = 2

EXTRA_PROBES = ["v(xip.sel1)", "v(xip.sel2)", "v(test_en)", "v(rst_n)"]


def phase2_instant(clock):
    """Middle of phase 2 of a clock: 10 ns after its falling edge."""
    return CLK_DELAY + clock * PERIOD + PERIOD / 2 + 10e-9


def test_pwl(frozen):
    if frozen:
        return "dc 0"
    points = [(0, 0)]
    for clock, level in ((TEST_RISE, 1), (ABORT, 0), (TEST_AGAIN, 1)):
        edge = CLK_DELAY + clock * PERIOD + 9e-9
        points += [(edge, 1 - level), (edge + 2e-10, level)]
    return "pwl(" + " ".join(f"{t:.5e} {'{vdd}' if v else 0}" for t, v in points) + ")"


def reset_pwl():
    low, high = phase2_instant(RESET), phase2_instant(RESET + RESET_CLOCKS)
    release = modulator.RESET_RELEASE
    points = [(0, 0), (release, 0), (release + 2e-10, 1), (low, 1), (low + 2e-10, 0), (high, 0),
              (high + 2e-10, 1)]
    return "pwl(" + " ".join(f"{t:.5e} {'{vdd}' if v else 0}" for t, v in points) + ")"


def replace_line(text, prefix, line):
    pattern = re.compile(rf"^{re.escape(prefix)}\s.*$", re.M)
    if len(pattern.findall(text)) != 1:
        raise BenchError(f"the whole-circuit deck has no single line starting '{prefix}'")
    return pattern.sub(line, text)


def build_deck(folder, env, frozen, clocks):
    tag = "frozen" if frozen else "stress"
    path, data = modulator.build_deck(folder, env, f"{env['SIGNOFF_CORNER']}, {tag}", False, clocks,
                                      modulator.STEPS["default"])
    text = path.read_text()
    text = replace_line(text, "vten", f"vten ten_s 0 {test_pwl(frozen)}")
    text = replace_line(text, "vrst", f"vrst rst_s 0 {reset_pwl()}")
    text = replace_line(text, "iiref", f"iiref iref 0 {STRESS_IREF:.3e}")
    probes = "v(xip.sel0) v(xip.dis)"
    if text.count(probes) != 2:
        raise BenchError("the whole-circuit deck does not save and write the select probes once each")
    text = text.replace(probes, probes + " " + " ".join(EXTRA_PROBES))
    text = text.replace(data.name, f"{tag}.txt")
    deck = folder / f"{tag}.sp"
    deck.write_text(text)
    path.unlink()
    return deck, folder / f"{tag}.txt"


def rises(wave, vdd):
    high = wave > 0.5 * vdd
    return np.flatnonzero(high[1:] & ~high[:-1]) + 1


def falls(wave, vdd):
    high = wave > 0.5 * vdd
    return np.flatnonzero(~high[1:] & high[:-1]) + 1


def events(data, vdd):
    """Clock indexes of the selects' edges, checked against the stimulus."""
    time = data["time"]

    def clock_of(index):
        return int((time[index] - CLK_DELAY) // PERIOD)

    sel = {k: data[f"v(xip.sel{k})"] for k in range(3)}
    found = {
        "sel0_on": [clock_of(i) for i in rises(sel[0], vdd)],
        "sel0_off": [clock_of(i) for i in falls(sel[0], vdd)],
        "sel1_on": [clock_of(i) for i in rises(sel[1], vdd)],
        "sel2_on": [clock_of(i) for i in rises(sel[2], vdd)],
        "sel2_off": [clock_of(i) for i in falls(sel[2], vdd)],
    }
    returned = [c for c in found["sel0_off"] if c < ABORT]
    if not returned or not found["sel1_on"] or not found["sel2_on"]:
        raise BenchError(f"fewer than two units returned before the abort: {found}")
    aborted = [c for c in found["sel2_off"] if ABORT <= c <= ABORT + 4]
    if not aborted:
        raise BenchError(f"unit 2 was not released by the abort at clock {ABORT}: {found}")
    restarted = [c for c in found["sel0_on"] if TEST_AGAIN <= c < RESET]
    if not restarted:
        raise BenchError(f"the sequencer did not start again after clock {TEST_AGAIN}: {found}")
    reset = [c for c in found["sel0_off"] if RESET <= c <= RESET + 1]
    if not reset:
        raise BenchError(f"RST_N at clock {RESET} did not release the selected unit: {found}")
    return found


def decimated(codes, start):
    levels = code_to_level(codes)
    return sinc2(levels)[first_full_output(start):]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    clocks = parser.parse_args().clocks
    if clocks < RESET + RESET_CLOCKS + 60:
        raise BenchError(f"{clocks} clocks end before the reset and its recovery")

    env, folder, vdd = modulator.prepare_folder()

    built = [build_deck(folder, env, frozen, clocks) for frozen in (False, True)]
    seconds = run_ngspice(*[deck for deck, _ in built])
    names = ([f"v({p})" for p in modulator.CODE_PINS]
             + ["v(clk)", "v(inp_s)", "v(inn_s)", "v(xip.sel0)", "v(xip.dis)", *EXTRA_PROBES,
                *[f"v({s})" for s in modulator.SUPPLIES], *[f"i(v{s})" for s in modulator.SUPPLIES]])
    results = {}
    for (deck, data_path), cpu in zip(built, seconds):
        data = read_wrdata(data_path, names)
        error, _, codes, _, _ = modulator.analyse(data, vdd, clocks)
        points, iterations = transient_statistics(deck.with_suffix(".log"))
        results[deck.stem] = (data, codes)
        print(f"{deck.stem}_track_err_pct = {error:.4f}")
        print(f"{deck.stem}_cpu_s = {cpu:.1f}")
        print(f"{deck.stem}_points_per_clock = {points / clocks:.1f}")

    found = events(results["stress"][0], vdd)
    for name, clocks_at in found.items():
        print(f"note: {name} at clocks {' '.join(str(c) for c in clocks_at)}")
    stress, frozen = (results[tag][1] for tag in ("stress", "frozen"))
    difference = 100.0 * (decimated(stress, START_CLOCKS) - decimated(frozen, START_CLOCKS))
    print(f"swap_diff_pct = {np.sqrt(np.mean(difference ** 2)):.4f}")
    print(f"swap_diff_max_pct = {np.max(np.abs(difference)):.4f}")
    print(f"code_diff_clocks = {int(np.sum(stress[START_CLOCKS:] != frozen[START_CLOCKS:]))}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(str(error))
