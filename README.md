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

All figures are simulations of the schematic on transistors (no layout is drawn yet). The
block figures come from `signoff sim signoff/rocca_tally.toml BENCH --corner CORNER` runs of the
current cells; the whole-circuit and charge-path figures come from the last whole `signoff run`,
as CI runs it.

| row | limit | tt | ss_cold | ss_hot | ff_hot | run |
|---|---|---|---|---|---|---|
| track: tracking error, % FS rms | at most 3 | stopped at 10.8 us; 0.073 over its first 200 clocks, from tally on the saved waveforms | stopped at 56 ns | stopped at 5.5 us | stopped at 8.4 us | signoff run, modulator; not met |
| main_tt: the same with TEST_EN raised at clock 64 | at most 3 | no figure, shares the stopped deck | | | | signoff run, modulator; not met |
| power, mW | at most 4.8 | 2.95 over clocks 80 to 200 of the stopped run, from tally | | | | signoff run, modulator; not met |
| psrr: worst of 10 mismatch samples, dB | at least 40 (stretch 50) | 62.7 | 62.6 | 59.3 | 62.8 | signoff sim ota_psrr --samples 10 |
| settle, ns | at most 20 | 12.3 | 17.2 | 17.1 | 10.6 | signoff sim settle |
| dm_stability, int1 / int2, deg | at least 45 | 70.9 / 101.1 | 73.6 / 100.6 | 73.4 / 99.5 | 66.6 / 102.6 | signoff sim ota_loop |
| cm_stability, OTA1 / OTA2, deg | at least 45 | 62.9 / 68.5 | 65.8 / 69.7 | 61.7 / 67.4 | 57.8 / 64.4 | signoff sim ota_loop |
| startup: clocks to 5 % of VBOOST | at most 100 | 14 | 21 | 19 | 12 | signoff sim boost |
| leak (project row), % of 2 nA | at most 5 | 1.5 | | | 21.1, not met | signoff sim leak |
| ratio, % | at most 0.4 | no figure | no figure | 0.197 (sample 2 of 3) | 1.03 (sample 2 of 3) | signoff run, meas; not met |
| spare_count | 800 to 1300 | no figure | no figure | 1104, 1104 (sample 2) | 859, 858 (sample 2) | signoff run, meas; not met |
| agree, sndr, sfdr | | model not built | | | | |

The flash comparator's offset is 2.8 mV rms (three mismatch samples of seven comparators at tt,
against 4 mV) and it decides within 0.97 ns at ss_cold and 0.87 ns at ss_hot (`signoff sim
comparator`). clkgen keeps a 1.09 ns non-overlap gap and a 0.62 ns P1E lead at ff_hot, its
smallest (`signoff sim clkgen`).

## CPU time

| bench | plan | measured |
|---|---|---|
| modulator, 256 clocks at tt | 10 min | The first run at tt, with the first-cut logic, did not finish in its 30-minute limit (about 52 CPU-s a clock). With the leaner logic a scratch run of the bench needed 13.6 CPU-s a clock. In the last whole sign-off run the typical run stopped after about 56 CPU minutes at clock 216 with a time-step failure. |
| meas, one sweep of 16 units | 6 min, 20 ms a clock | With the clock running through the sweep, 2.8 CPU-s a clock (about 18 hours a run, measured over 420 clocks with a raised bench current). The bench therefore runs the clock only around selects, releases and each expected trip. A gated run that completes takes 22 to 26 CPU minutes (1317 s at ss_hot, 1534 s at ff_hot); most runs do not yet complete. |
The whole-circuit run converts and tracks while it runs, but at every corner it stops with
`timestep too small` before its 256 clocks are done, so track, main_tt and power have no figure
yet. The charge-path bench completed a sweep in only 2 of its 12 runs. These rows, the leakage row and every
part not built yet are listed in `signoff/pending` with their reasons, and CI prints that list.
`signoff run` therefore ends in SIGNOFF OPEN, not SIGNOFF PASS.

## Commands

| command | what it does |
|---|---|
| `make` | netlists the xschem cells, compiles the sequencer and runs the whole circuit at typical |
| `make check` | runs the pytest suite and `signoff run` on every configuration in `signoff/` |

`make` currently ends with the whole-circuit run stopping on a time-step failure, which is
listed open. Both need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 with the XSPICE code models and
d_cosim, xschem, Icarus Verilog and the `signoff` command. `signoff` is the project's sign-off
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
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | ngspice decks and the command benches of the sign-off configuration |
| `tally/` | measurement code: decimation, tracking error, power, counts, node capacitance |
| `tests/` | pytest suite, its own inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review findings and design failures |
