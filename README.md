# rocca-tally

rocca-tally is a 3-bit second-order switched-capacitor delta-sigma modulator IP for the receive
path of a narrowband powerline modem, in IHP SG13G2 at 1.2 V. It samples at 20 MS/s with an
oversampling ratio of 20 over a 500 kHz band. A production test mode measures every DAC unit
capacitor by the time a 2 nA current takes to charge it to 0.4 V, while a spare unit stands in
for it in the loop, so the host can correct the output levels digitally.

```
INP/INN ---+---------------------------------------------------------------+
           |                                                               v
           +--> dac_unit x16 --> dac_array --> int1 --> int2 --> ff_sum --> flash --> D[6:0]
                    ^                | VMEAS     |  v1 -----------------^     ^         |
                    |                |           +---------------------------+         |
                    +-- spare_mux <--+------------------ thermometer code -------------+
                    ^                v
 TEST_EN, RST_N --> seq <-- meas_cmp <-- VMEAS <-- isrc <-- IREF        CLK --> clkgen --> phases
                     |                     ^ VREF_MEAS                  CLK --> boost --> lshift x16
                     +--> CNT_SDO, CNT_VALID, TEST_DONE, unit selects, discharge
```

The loop is a feedforward cascade of two delaying integrators with a delay-free 3-bit flash, so
the signal transfer is one and the noise transfer is (1 - z^-1)^2. The input is sampled on the
DAC units themselves, seven active 230 fF cap_cmim units a side plus a spare. VDD and the three
references are decoupled on chip by refcap (750 pF of gate on VDD, 60 pF of MIM on each
reference, each node damped near sqrt(L/C) of a 1 nH bond wire), so the DAC and latch charge
stays on chip and the pins carry only the recharge.

## Results

All figures are simulations of the schematic on transistors (no layout is drawn yet). They come
from one whole `signoff run` of commit d39a6e5, as CI runs it (`.ci/run` on a fresh clone), except
where a row names another command.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| track: tracking error, % FS rms | at most 3 | 0.080 | 2.903 | 0.089 | 0.013 |
| main_tt: the same with TEST_EN raised at clock 64 | at most 3 | 0.080 (P0 swapped for the spare from clock 67) | | | |
| power, mW | at most 4.8 | 2.98 | (2.28) | (2.40) | (4.03) |
| VDD at the latch edges after clock 40: lowest, and largest dip in the 2 ns after | printed | 1.1985 V, 1.62 mV | 1.0788 V, 1.17 mV | 1.0787 V, 1.21 mV | 1.3182 V, 2.44 mV |
| psrr: worst of 10 mismatch samples, dB | at least 40 (stretch 50) | 60.0 | 60.0 | 56.5 | 59.6 |
| settle, ns | at most 20 | 13.1 | 17.8 | 16.4 | 11.8 |
| dm_stability, int1 / int2, deg | at least 45 | 70.5 / 101.1 | 72.9 / 100.6 | 72.9 / 99.6 | no operating point |
| cm_stability, OTA1 / OTA2, deg | at least 45 | 64.3 / 68.5 | 67.3 / 69.7 | 63.5 / 67.4 | no operating point |
| startup: clocks to 5 % of VBOOST | at most 100 | 14 | 21 | 19 | 12 |
| leak (project row), % of 2 nA | at most 5 | | | | 3.61 |
| isrc (project row): current change from 0 to 0.45 V, % | at most 1 | | 0.0044 | | |
| ratio, %: worst counted unit, samples 1, 2, 3 | at most 0.4 | no figure, 0.239, 0.059 | no figure | no figure | 0.099, 0.138, 0.363 |
| spare_count, P / N, samples 1, 2, 3 | 800 to 1300 | no figure, 1000 / 1003, 1037 / 1036 | no figure | no figure | 934 / 934, 903 / 904, 946 / 943 |
| agree, sndr, sfdr | | model not built | | | |

Power in brackets is printed at corners where the specification gives no power row.

The whole circuit now converts through all 256 clocks at every corner, on second-order gear
integration. The earlier stops were a NaN from the PSP model of a level shifter's hv device,
reached by a Newton iterate under the trapezoidal rule's ringing, from which ngspice does not
recover (doc/failures.rst). At ss_cold the tracking error is 2.90 %, 30 times that of the other
corners and just inside its limit. Its codes alternate by two or three levels from clock to clock
over stretches of the record, a pattern the other corners do not show, so the loop is close to a
limit cycle there. The cause is not found yet.

ota_loop finds no operating point at ff_hot since the guarded plate switch of dac_unit gained its
NMOS gate pass, and the deck reaches its time limit. The stability rows stay open for that corner.

The charge-path bench met the ratio and spare rows in every run that gave a figure: tt samples 2
and 3 and all three ff_hot samples. At ss_cold and ss_hot no run gave a figure. Five trips fell
outside their clock windows, one comparator probe did not hold its trip and one count deck stopped
through every retry. tt sample 1 gave no figure.

The test-switch deck (`signoff sim signoff/rocca_tally.toml switch_vth --corner ss_cold`) shifts
the switch threshold by -3, 0 and +3 sigma (12.8 mV for its 0.3/1 um) and reads the plate 0.034,
0.035 and 0.036 mV behind vmeas at the trip, against about 0.5 mV a count.

`make crossings` runs every block deck at three crossings of the ranges outside the sign-off
corners and writes build/crossings.txt; no whole run of it has finished yet. The figures below are
schematic simulations from `signoff sim signoff/crossings.toml` with the same decks, one crossing
at a time. At fast and hot with the low supply (ff, 1.08 V, 85 C) every block row is met (psrr
117.8 dB, settle 12.9 ns, phase margins 68.8 and 63.1 deg, start-up 14 clocks, leak 3.52 %, isrc
0.071 %). At slow and cold with fast passives psrr reads 110.5 dB, settle 14.4 ns and the phase
margins 68.7 and 57.1 deg. At fast and hot with slow passives psrr reads 105.9 dB and settle 13.1
ns, ota_loop finds no operating point, and the other decks have not run.

clkgen keeps a 1.10 ns non-overlap gap and a 0.70 ns P1E lead at ff_hot, its smallest, and 2.02
ns and 1.42 ns at ss_cold (`signoff sim clkgen`). The flash comparator's offset is 2.8 mV rms
(three mismatch samples of seven comparators at tt, against 4 mV) and it decides within 0.97 ns
at ss_cold and 0.87 ns at ss_hot (`signoff sim comparator`, run on the same comparator cell
before this revision). Every row that is not met, and every part not built yet, stands in
`signoff/pending` with its reason, and CI prints that list. `signoff run` therefore ends in
SIGNOFF OPEN, not SIGNOFF PASS.

## CPU time

| bench | budget | measured |
|---|---|---|
| modulator, 256 clocks | 40 CPU-min a run under CI load (9.4 s a clock) | 5,387 to 5,595 CPU-s a run in the sign-off run (21.0 to 21.9 s a clock, 229 to 242 time points a clock and 3.9 to 4.2 Newton iterations a point, on gear) |
| meas | 10 CPU-min a run | 1,147 to 2,212 s for a run that gave its figures |
| whole `.ci/run` on 8 cores | 60 min | 6,922 s (115 min), the whole-circuit runs setting the length, with other runs on the machine beside it |

The budgets are not met. Gear takes about 1.5 times the time points of the trapezoidal rule, and
the circuit's cost a clock has not come down.

## Commands

| command | what it does |
|---|---|
| `make` | netlists the xschem cells, compiles the sequencer and runs the whole circuit at typical |
| `make check` | runs the pytest suite and `signoff run` on every configuration in `signoff/` |
| `make crossings` | runs every block deck at three crossings of the ranges outside the sign-off corners and writes `build/crossings.txt` |
| `make meas-sweep` | counts all 16 units at every corner and mismatch sample, and one unit with the clock running through its whole ramp against its gated count; results in `build/meas_sweep.txt` |
| `make layout` | draws the DAC array from `layout/dac_array.tcl` in Magic and writes `build/layout/dac_array.gds` |
| `make layout-plot` | renders the array's GDS to `doc/dac_array_layout.png` with KLayout |
| `make swap-stress` | runs the whole circuit at tt, ss_cold and ff_hot with the spare swapped in and out (two unit returns, an abort in a count, RST_N in phase 2) beside the same run with frozen selects; results in `build/swap_stress.txt` |

Both need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 with the XSPICE code models and
d_cosim, xschem, Icarus Verilog, Magic, Netgen, KLayout and the `signoff` command. `signoff` is the project's sign-off
tool: it runs the benches at the corners of `signoff/rocca_tally.limits.toml` and judges every
row. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply for analog and logic |
| INP, INN | in | VCM +- 0.3 V at full scale | differential input |
| VREFP, VREFN, VCM | in | 0.9, 0.3, 0.6 V | references |
| IBIAS | in | 10 uA into the pin | bias reference current |
| CLK | in | 20 MHz, 50 % | sampling clock, high in the sampling phase |
| D[6:0] | out | CMOS | thermometer code, valid 3 ns after CLK falls, sampled by the host on the rising edge |
| TEST_EN | in | CMOS, asynchronous | test mode while high |
| RST_N | in | CMOS, asynchronous assert | sequencer reset |
| IREF | in | 2 nA drawn out of the pin | measurement reference current |
| VREF_MEAS | in | 0.4 V | measurement threshold |
| CNT_SDO, CNT_VALID | out | CMOS | count bits, MSB first, and their strobe |
| TEST_DONE | out | CMOS | all sixteen counts sent |

## Test mode

While TEST_EN is high the sequencer measures the units in the order P0 to P6, P spare, N0 to N6,
N spare. TEST_EN passes two flops, so the first unit is selected on the third rising CLK edge.
A selected unit has both top-plate switches open, its bottom plate at VSS and its test switch
closed at the boost level, while the spare takes over its thermometer bit. The selects pass
latches in spare_mux that are open only while P2 is low, so a swap always begins with a
sampling phase. The discharge switch is held for 16 clocks, then the rising CLK edges are counted
until meas_cmp reports VMEAS above VREF_MEAS. The count saturates at 2047, which also ends the
unit.

| event | timing |
|---|---|
| first select after TEST_EN rises | third rising edge |
| discharge | 16 clocks from the select |
| count | rising edges after the release at which meas_cmp's latched output is still low |
| CNT_SDO, CNT_VALID | the finished 11-bit count, MSB first, CNT_VALID high for exactly 11 clocks during the next discharge |
| TEST_DONE | high after the sixteenth count has been shifted out, until TEST_EN falls |
| abort | TEST_EN falling returns the selects and closes the discharge switch within three clocks; a word already being shifted is finished and no later count is sent |

In normal mode the discharge switch holds VMEAS at VSS and sinks the isrc current, so isrc is
never switched and entering test mode moves no bias node. The conversion goes on throughout.

Each unit's top plate reaches its two top-plate switches through a guarded plate-side switch.
While a unit is measured, the shared follower guard_drive holds the guard's inner node and well
at vmeas and lifts its gate about 0.3 V above, so the measured plate sees no lv junction, channel
or oxide under bias, and the leakage of the top-plate switches flows into the follower instead.

The host forms e'_j = a_j / a_spare - 1 on each side and corrects output level k by the summed
estimates of the units that level switches. ngspice devices are silent in transient, so the
count noise of a sweep is an estimate from .noise of the charge path (meas prints it): about 2.9
counts rms at tt and 2.7 to 2.8 at ff_hot, 0.28 % rms on a single-sweep ratio, so about ten
averaged sweeps keep the ratio within 0.4 % at 3 sigma. The host averages the counts of at least
16 sweeps before it forms e'_j.

## DAC array layout

![DAC array](doc/dac_array_layout.png)

`layout/dac_array.tcl` draws the array with Magic's kit generators. The 16 units (12.33 um
cap_cmim) fill the inner 4 x 4 of a 6 x 6 grid, and 20 dummies with both plates on VSS surround
them. P and N units form a checkerboard with a common centroid, each N unit mirrors its P unit
across the vertical axis, and the spares sit next to the centre. Every top plate leaves through
the same TopMetal1 stub and via stack and runs on a Metal3 line of the same length between VSS
lines, so every route sees the same neighbours. The 16 hv test switches sit under the channels
between their top-plate lines and a Metal1 VMEAS line, with the discharge switch at its end.

`signoff run signoff/dac_array.toml` checks it with the kit's KLayout DRC deck, matches it by
LVS against the schematic and extracts its capacitance. Its row ``top_match`` bounds the worst
difference between a unit's top-plate node capacitance and its side's mean, because the host
reads that difference as a unit error. The configuration also plants a fault (unit P0's top
plate joined to N4's line) that LVS must catch. Every bench of `signoff/rocca_tally.toml`
simulates the extracted array, so the ratio and spare rows, the leakage row and the whole circuit
see its wiring.

## Model

The real-number model is not built yet. Its figures are defined so that the distortion they
look for falls inside the band. sndr_peak_db uses a coherent tone at bin 41 of 2^14 points
(50.0 kHz) and sfdr_median_db a coherent tone at bin 163 of 2^16 points (49.7 kHz). SFDR is the
largest spur searched over the whole band up to 500 kHz, so the second and third harmonics are
both seen.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic a cell, with the reason for each size beside the device |
| `spice/` | the levels above: `modulator.spice` and `rocca_tally.spice` |
| `layout/` | the DAC array's Magic script and the script that renders its picture |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | ngspice decks and the command benches of the sign-off configuration |
| `tally/` | measurement code: decimation, tracking error, power, counts, node capacitance |
| `tests/` | pytest suite, its own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review findings, design failures and the array's picture |
