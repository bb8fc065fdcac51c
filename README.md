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

The block and charge-path rows come from the sign-off run of commit 5b10e24 (`.ci/run` on a
fresh clone). That run was stopped after 4,513 s, once its ss_cold whole-circuit deck had stopped
in the supply ramp (doc/failures.rst), to give the machine to the corrected flash comparator. Every
bench it finished agrees to the printed digits with the run of 5ca6e72, which gives the rows it did
not reach: dm_stability and cm_stability, startup at ss_cold, ss_hot and ff_hot, and ratio and
spare_count at ff_hot samples 2 and 3. The whole-circuit rows (track, main_tt, power, VDD at the
latch edges) come from `signoff sim signoff/rocca_tally.toml modulator --corner
tt,ss_cold,ss_hot,ff_hot` on the final circuit (commit ab94a67). The DAC array is the extracted layout
in every bench; the other blocks are schematics.

| row | limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| track: tracking error, % FS rms | at most 3 | 0.0753 | 0.139 | 0.0732 | 0.0366 |
| main_tt: the same with TEST_EN raised at clock 64 | at most 3 | 0.0753 | | | |
| power, mW | at most 4.8 | 3.00 | (2.30) | (2.42) | (4.06) |
| VDD at the latch edges after clock 40: level, and largest dip in the 2 ns after | printed | 1.1985 V, 2.2 mV | 1.0788 V, 1.49 mV | 1.0787 V, 1.65 mV | 1.3182 V, 2.9 mV |
| psrr: worst of 10 mismatch samples, dB | at least 40 (stretch 50) | met | met | 56.6 | met |
| settle, ns | at most 20 | 13.0 | 15.2 | 16.2 (worst) | 11.8 (least) |
| dm_stability / cm_stability, deg | at least 45 | 70.5 / 64.3 | 72.9 / 67.3 | 72.9 / 63.5 | 66.3 / 59.4 |
| startup: clocks to 5 % of VBOOST | at most 100 | 14 | 21 (worst) | 19 | 12 (least) |
| leak (project row), % of 2 nA | at most 5 | | | | 3.61 |
| isrc (project row): current change from 0 to 0.45 V, % | at most 1 | | 0.0044 | | |
| ratio, %: worst counted unit, samples 1, 2, 3 | at most 0.4 | 0.768, 0.529, 0.193 | 0.159, 0.140, 0.136 | 0.155, 0.144, 0.139 | 0.389, 0.094, 0.515 |
| spare_count, P / N, samples 1, 2, 3 | 800 to 1300 | 1105 / 1104, 1071 / 1072, 1094 / 1095 | 1197 / 1199, 1161 / 1162, 1184 / 1183 | 1197 / 1199, 1167 / 1168, 1190 / 1189 | 996 / 1002, 976 / 978, 989 / 988 |
| top_match (signoff/dac_array.toml), % | at most 0.025 | met | met | | met |
| agree, sndr, sfdr | | model not built | | | |

Power in brackets is printed at corners where the specification gives no power row.

The whole circuit powers up over 1 us and runs on gear with KLU and a 1 ns step limit. The run of
5ca6e72 stopped its ss_hot deck at the latch edge of clock 52: flash comparator 4 regenerated on a
small input while the solver's step passed about 1.5 times the latch's time constant, where gear's
Jacobian for the regenerating mode vanishes and the MOS model, which has no iterate limiting, was
handed kilovolts (traced with `make trap`, doc/failures.rst). The flash comparator now drives its
hold latch through two equal buffers, has a regeneration pair twice as wide, and gives the hold
latch a power-on preset. Its deck (`signoff sim signoff/rocca_tally.toml comparator`, schematic)
prints regen_tau_ps 26.3 / 125.3 / 70.0 / 23.0 and decision_ns 0.676 / 1.178 / 1.030 / 0.472 at tt
/ ss_cold / ss_hot / ff_hot, the middle comparator's offset 0.004 mV in place of about -0.1 mV, and
kickback up to 0.16 mV. Decision at ss_hot is 30 ps over the 1 ns planned for it, because of the
preset capacitors. With the final cell every corner ran its 256 clocks in the whole-circuit runs
named above.

`make steps` ran every corner's whole circuit for 100 clocks under the second step sequence
(reltol 1.5e-3, the clock 0.3 ns later) on the final circuit (commit b80a713), and all five decks
completed: track 0.0237 / 0.179 / 0.0752 / 0.108 % at tt / ss_cold / ss_hot / ff_hot, main_tt
0.0237 % at tt, power 3.00 mW at tt, at 284 to 304 time points and 18.8 to 21.7 CPU-s a clock with
the five decks side by side. The same target gave the same figures before the hold latch had its
preset.

The slow-cold tracking error of earlier runs (2.90 %) was a signal-transfer gain of 0.86,
because the inner node of each DAC unit reached VCM through too narrow a switch at ss_cold (see
doc/failures.rst). With that switch widened ss_cold tracks at 0.139 % on the extracted array.

On the extracted array spare_count is met in every run, and ratio at every ss_cold and ss_hot
sample, at tt sample 3 and at ff_hot samples 1 and 2. At tt samples 1 and 2 and ff_hot sample 3
units read up to 0.77 % off, because on the extracted node meas_cmp reads 1 first, falls back to
0 for about ten clocks and reads 1 again a few millivolts higher. A window that misses the first
1 counts about 10 high, while the sequencer stops at the first 1. The windows must hold every
unit's first 1, and the dead band must be found in meas_cmp (doc/failures.rst).

`make crossings` ran every block deck at three crossings outside the sign-off corners
(build/crossings.txt, schematic). Every row is met: at fast and hot with the low supply psrr 117
dB, settle 12.8 ns, margins 68.8 / 63.1 deg, start-up 14 clocks, leak 3.52 %, isrc 0.071 %; at
slow and cold with fast passives 109.9 dB, 12.0 ns, 68.7 / 57.0 deg, 21 clocks, 0.11 %, 0.0045 %;
at fast and hot with slow passives 105.3 dB, 13.0 ns, 69.8 / 69.6 deg, 12 clocks, 3.61 %, 0.108 %.

The test-switch deck (`signoff sim signoff/rocca_tally.toml switch_vth --corner ss_cold`, extracted
array) shifts the switch threshold by -3, 0 and +3 sigma (12.8 mV for its 0.3/1 um) through a source
in series with its gate, and reads the plate 0.0323, 0.0334 and 0.0347 mV behind vmeas at the
trip, against about 0.5 mV a count.

clkgen keeps a 1.10 ns non-overlap gap and a 0.70 ns P1E lead at ff_hot, its smallest, and 2.02
ns and 1.42 ns at ss_cold (`signoff sim clkgen`). Every row that is not met, and every part not
built yet, stands in `signoff/pending` with its reason, and CI prints that list. `signoff run`
therefore ends in SIGNOFF OPEN, not SIGNOFF PASS. `make swap-stress` and `make meas-sweep` have not
finished a run yet.

## CPU time

| bench | budget | measured in the last whole run |
|---|---|---|
| modulator, 256 clocks | 40 CPU-min a run under CI load (9.4 s a clock) | 4,252 to 4,398 CPU-s a run (tt, ss_cold, ss_hot, ff_hot; `signoff sim ... modulator`, five decks side by side): 16.6 to 17.2 s a clock, 250 to 253 time points and 56 to 59 rejected points a clock, 3.85 to 4.10 Newton iterations a point, 90 to 90 % of the time in device evaluation |
| meas | 10 CPU-min a run | 782 to 1,459 s in the runs of 5b10e24 (tt, ss_cold, ss_hot, ff_hot sample 1) |
| whole `.ci/run` on 8 cores | 60 min | 5,093 s (85 min) for the landing of 7916b7e; the run of 5b10e24 was stopped at 4,513 s |

The budgets are not met. Device evaluation takes 89 % of a clock's CPU, about 10 us a MOS a Newton
iteration, so the cost follows the iterations a clock times the MOS. KLU is in use. A 2.5 ns step
limit after the power-up saves 11 % but has stopped runs at latch edges, Schmitt triggers after
clkgen's delay nodes added iterations and stopped at clock 11, and a lean drive a unit cut the MOS
by 13 % for about 4 % less CPU a clock on runs that differ in their ramp, and stopped in the
power-up of its own step sequence (doc/failures.rst, "Cost of a clock"). The modulator row
in `signoff/pending` keeps the best figure.

## Commands

| command | what it does |
|---|---|
| `make` | netlists the xschem cells, compiles the sequencer, draws the array and runs the whole circuit at typical; it prints the track, main_tt and power rows and then stops with an error, because `signoff sim` fails row agree, which has no value until the real-number model is built |
| `make check` | runs the pytest suite and `signoff run` on every configuration in `signoff/` |
| `make crossings` | runs every block deck at three crossings of the ranges outside the sign-off corners and writes `build/crossings.txt` |
| `make meas-sweep` | counts all 16 units at every corner and mismatch sample, and one unit with the clock running through its whole ramp against its gated count; results in `build/meas_sweep.txt` |
| `make layout` | draws the DAC array from `layout/dac_array.tcl` in Magic and writes `build/layout/dac_array.gds` |
| `make layout-plot` | renders the array's GDS to `doc/dac_array_layout.png` with KLayout |
| `make steps` | runs the whole circuit at every corner for 100 clocks under a second step sequence (reltol 1.5e-3, the clock 0.3 ns later) and writes `build/steps.txt` |
| `make trap DECK=path/deck.sp` | reruns one ngspice deck under a floating-point trap (`benches/fptrap.c`) that names the device whose model first computes an invalid operation, with its terminal voltages; `FPTRAP_WATCH=T` also prints the largest terminal voltage of every Newton round from time T |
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
| IREF | in | 2 nA drawn out of the pin, at most 1 pF on the pin | measurement reference current |
| VREF_MEAS | in | 0.4 V | measurement threshold |
| CNT_SDO, CNT_VALID | out | CMOS | count bits, MSB first, and their strobe |
| TEST_DONE | out | CMOS | all sixteen counts sent |

## Power-up

The whole-circuit bench ramps VDD and the three references together over 1 us, releases RST_N
20 ns after the ramp and starts CLK 51 ns after it. While DIS is high, in normal mode and during
every discharge, meas_cmp's hold latch is open and follows its StrongARM, so it never powers up
balanced. While CLK is low LAT is high, so the flash StrongARMs evaluate through the ramp; their
hold latches sit behind equal buffers and carry a power-on preset (a small MIM capacitor from q to
VSS and one from qb to VDD), so none of them ramps up balanced. The first codes after power-up are
still arbitrary, so level checks and figures start after clock 40.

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

After power-up, isrc's input and cascode-bias nodes charge through its own 2 nA, so a sweep begun
within 0.25 ms of power-up counts its first units with the wrong current. The host discards every
such sweep. In a power-up transient of the isrc schematic (supply ramped over 1 us, 2 nA drawn
from IREF with 1 pF on it, output held at VSS) the output current comes within 0.1 % of its final
value 0.17 ms after the ramp at tt, 0.14 ms at ss_cold and 0.20 ms at ff_hot.

Each unit's top plate reaches its two top-plate switches through a guarded plate-side switch.
While a unit is measured, the shared follower guard_drive holds the guard's inner node and well
at vmeas and lifts its gate about 0.3 V above, so the measured plate sees no lv junction, channel
or oxide under bias, and the leakage of the top-plate switches flows into the follower instead.

The host forms e'_j = a_j / a_spare - 1 on each side and corrects output level k by the summed
estimates of the units that level switches. ngspice devices are silent in transient, so the
count noise of a sweep is an estimate from .noise of the charge path (meas prints it): about 2.9
counts rms on each count at tt and 2.7 to 2.8 at ff_hot, so about 0.37 % rms on the ratio of two
counts of a single sweep (sqrt(2) x 2.9 / 1105, tt sample 1's spare count on the extracted
array), and about ten averaged sweeps keep the ratio within 0.4 % at 3 sigma. The host averages
the counts of at least 16 sweeps begun 0.25 ms or more after power-up before it forms e'_j.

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
