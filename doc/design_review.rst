Design review findings
======================

The plan was reviewed before design by reviewers who saw only the requirements and the plan,
and a second reading of the plan and the specification added three cases. Each finding below
was worked as a concrete failing case. The last column names the test or run that covers it
today, or what still has to come. Rows marked *open* stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A test switch with its gate at VDD = 1.08 V (ss_cold) has Vgs 0.68 V at vmeas 0.4 V, below
       the hv threshold plus body effect. The plate lags vmeas by about 20 mV at the trip and the
       ratio error reaches 2.5 to 4.3 %.
     - blocker
     - boost pumps a reservoir to about 2 x VDD and each test switch gate is driven to it by
       its own lshift.
     - meas prints the plate's lag behind vmeas at each latch edge and 5 ns before it: 0.034 mV
       at tt, the switch drop at 2 nA, while meas_cmp kicks vmeas by 6.6 to 9.3 mV within each
       clock. The switch_vth deck at ss_cold shifts the switch threshold by -3, 0 and +3
       sigma (12.8 mV for its 0.3/1 um) through a gate-series source and reads a lag of 0.0323,
       0.0334 and 0.0347 mV at the trip on the extracted array, a spread of 0.0025 mV against
       about 0.5 mV a count.
   * - R2
     - The measured unit's own lv NMOS top-plate switches leak 330 pA each into the charge node
       at ff_hot, a third of the charge current, and their spread gives 0.6 to 3 % ratio error.
     - blocker
     - Top-plate switches are lv PMOS only, held off with the gate at VDD. Leakage is budgeted
       as the sum over every device on the node, at most 5 % of the charge current.
     - leak at ff_hot (project row ``leak``) holds the node at 0, 0.2 and 0.4 V. The lv PMOS
       switches alone left it at 21.1 %; with the guarded plate-side switch of R11 it reads
       3.61 %.
   * - R3
     - isrc switched on only 16 clocks before the first ramp leaves its 2 nA mirror gate
       settling with a time constant of about 2 us at 85 C, so the first count reads up to 29 %
       high.
     - major
     - isrc is always biased. In normal mode the closed discharge switch sinks its current.
     - meas enters test mode from a normal-mode state, aborts during the first unit and
       enters again. The first unit after entry read 2.77 % high at tt because the selected
       unit's guard gate recovered slowly from the kick of its falling plate. An NMOS pass on
       that gate brought p0's early slope in line with the other units (doc/failures.rst).
       ``ratio`` stays *open* until every corner and sample gives its figure.
   * - R4
     - Selects change on the rising edge that ends phase 2, racing clkgen. A bottom plate can
       move while its top plate is still on the summing node, injecting up to 0.75 of a step.
       An asynchronous RST_N can do the same anywhere in phase 2.
     - major
     - Selects and every state that RST_N forces pass latches in spare_mux that are transparent
       only while P2 is low.
     - main_tt (modulator at tt with TEST_EN raised at clock 64), and ``make swap-stress``
       (benches/swap_stress.py): 400 clocks with IREF at 36 nA, two unit returns, an abort in a
       count and RST_N in phase 2, beside the same run with frozen selects, at tt, ss_cold and
       ff_hot. Its runs are recorded in the README.
   * - R5
     - A three-clock abort cannot finish an 11-bit word already being shifted.
     - minor
     - A finished count always shifts out whole, with CNT_VALID high for exactly 11 clocks. The
       three-clock limit applies to the selects and the discharge switch.
     - The Icarus smoke test (tests/test_seq.py) aborts during a count and accepts only strobes
       of 0 or 11 clocks. The full seq_bench with TEST_EN falling at every clock is *open*.
   * - R6
     - The meas transient with every DAC unit, clkgen and the bridges switching costs 28 minutes
       to hours a run, so CI cannot close.
     - blocker
     - meas holds the loop's switches in their test states and simulates only the charge path,
       boost, lshift and meas_cmp.
     - The plan's 20 ms a clock proved 150 times short with the kit's PSP models. The bench
       gates its clock to the edges that matter, counts only the first, the worst and the spare
       unit of each side, and prints its CPU time (912 to 1,760 s a run on the extracted
       array in the last whole run, over the 10-minute budget, *open*).
   * - R7
     - A 1 uA ideal ramp timed at vmeas leaves the plate behind when the switch is weak, so the
       node-capacitance reference was ill-defined.
     - major
     - The node capacitance is the charge from 0 to 0.4 V of the joined node, integrated from
       .ac at several bias points of the same netlist, corner and sample.
     - meas takes each unit's node charge from a held 0 to 0.4 V step of the joined node in
       the same netlist, corner and sample (tally/nodecap.py and its tests; 0.34 % below the
       .ac figure for p0 at tt) and prints it beside the count ratio.
   * - S1
     - The SNDR and SFDR tone near fs/80 puts its second harmonic on the band edge and its third
       at 750 kHz, outside the 500 kHz band, so a -55 dBc third harmonic would leave the row at
       about 68 dB.
     - major
     - sndr_peak_db uses a coherent tone at bin 41 of 2^14 points (50.0 kHz), sfdr_median_db
       one at bin 163 of 2^16 points (49.7 kHz), and SFDR is searched over the whole band up to
       500 kHz.
     - The model is not built yet (*open*). The rule is part of the model's description in the
       README.
   * - S2
     - Shot noise of the 2 nA charge current gives about 0.25 % rms on a single-shot ratio, so
       about one estimate in ten falls outside +-0.4 % from noise alone. ngspice devices are
       silent in transient, so the ratio row cannot see it.
     - major
     - The host averages the counts of at least 16 test sweeps before forming e'. The ratio
       budget gets a noise line, estimated from .noise and labelled as an estimate.
     - The averaging rule is in the README. meas prints the .noise estimate of one sweep's
       count noise (2.9 counts rms at tt, 2.7 to 2.8 at ff_hot, about ten sweeps for 0.4 % at
       3 sigma), labelled as an estimate.
   * - S3
     - The ratio bench freezes the loop, but in use the other 14 active units switch beside the
       measured plate. A net coupling of 1.4 fF from bottom plates up to 0.3 V from VCM uses the
       whole 0.4 % limit.
     - major
     - meas on the extracted array switches the other units with a recorded conversion for at
       least one unit and its spare on each side, under the same 0.4 % limit, and the coupling
       is budgeted.
     - The array is drawn and every bench simulates its extraction; its top-plate lines couple
       to other units' top plates by at most 0.68 fF and to bottom plates by at most 0.08 fF.
       meas with the other units switching a recorded conversion is not built (*open*).
   * - R8
     - The whole-circuit bench read the D pins at the first clock, 51 ns into the 100 ns supply
       ramp, where all seven sit at 0.6 V, and stopped with "a code pin sits between the logic
       levels", so every completed run would have failed.
     - blocker
     - Level checks and figures start after the power-up and the decimator's start-up (40
       clocks). Only decimated outputs whose whole window lies after clock 40 enter the
       tracking error.
     - tests/test_codes.py (a record with a ramp, an undecided pin after the start-up, a bubble)
       and the modulator rows at every corner.
   * - R9
     - With the selects held static the whole-circuit deck stopped at 227 ns with "trouble with
       node vrefp". The references were held by 5 ohm and 1 pF and the DAC drew its charge
       straight from the pins.
     - blocker
     - refcap decouples VDD and the references on chip, damped near sqrt(L/C), and every bench
       feeds its pins through a package model (bond wire and pad) from a bypassed source.
     - The 256-clock modulator run at every corner in ``signoff run``. The stall at VREFP is
       gone. The later stops at a latch edge were a NaN from the MOS model under trapezoidal
       ringing, and on second-order gear every corner runs to the 256th clock
       (doc/failures.rst).
   * - R10
     - At the first cut's loaded rate a whole-circuit run is 66 minutes and CI sums to 650 to 760
       CPU-minutes, more than its 120-minute ceiling on 8 cores.
     - major
     - Budgets at loaded rates, meas within 10 CPU-minutes a run, planted faults aimed at short
       decks.
     - Each command bench prints its CPU time (modulator also its time points a clock and Newton
       iterations a point), and .ci/run prints its wall time: 6,196 s in the last whole run, over
       the 60-minute goal and under the 120-minute limit (*open*).
   * - R11
     - The measured plate's own lv PMOS switches leak 368 pA at ff_hot, and a test-mode gate
       level, a well at the pump level or narrowing each fall short.
     - blocker
     - A guarded plate-side switch in every unit: in test mode its inner node and well follow
       vmeas through guard_drive and its gate sits about 0.3 V above, so the plate sees no lv
       junction or oxide under bias.
     - leak at ff_hot (project row) prints the gate, junction and channel current of every
       device on the node; ratio at ff_hot over mismatch.
   * - R12
     - Area errors cancel in the count ratio against the capacitance ratio, so counting the units
       with the largest area errors finds nothing; the outliers at ff_hot were the first unit of
       a side.
     - major
     - The clocked pass counts the first unit after entering test mode or changing side, the
       unit whose held-clock ramp strays furthest, and the spare, on each side, with the held-pass
       error of all 14 units printed beside them. ``make meas-sweep`` counts all 16.
     - meas at every corner and sample; ``make meas-sweep``.
   * - R13
     - The clock edges draw about 5 pC in a few hundred ps and nothing decoupled VDD on chip, so
       a package model on VDD would dip 0.1 to 0.25 V at each edge.
     - major
     - refcap holds VDD with 250 pF of direct gate capacitance and 500 pF behind about 2 ohm.
     - The modulator run prints VDD just before each latch edge and its dip in the 2 ns after
       (vdd_latch_min_v, vdd_latch_dip_mv) at every corner. Over the 256 clocks VDD stays at
       1.1985 V at tt with dips of at most 1.62 mV, and 1.3182 V at ff_hot with 2.44 mV.
   * - R14
     - isrc was a diode-stacked cascode whose output leaves saturation near 0.59 V at ss_cold
       and 1.08 V, 0.19 V above the trip.
     - minor
     - A wide-swing cascode mirror with its cascode gate from its own bias branch.
     - isrc deck (project row ``isrc``) at ss_cold prints the output current's change from 0 to
       0.45 V.
   * - R15
     - From a fresh clone ``make`` stopped for want of the array's GDS, and with the layout built
       both tt decks stopped at 56.0 ns in the supply ramp with ``timestep too small``, the same
       on every rerun, while other step sequences passed.
     - blocker
     - ``make`` builds the layout it simulates. The stop was traced with the floating-point trap
       (``make trap``) to meas_cmp's hold latch powering up balanced; the latch is opened by DIS.
       A second stop under a perturbed step sequence was the whole logic resolving at once near
       0.55 V of a 100 ns ramp; the supply now ramps over 1 us.
     - ``make`` from a fresh clone; ``make steps`` runs every corner's whole circuit for 100
       clocks under a second step sequence (reltol 1.5e-3, clock 0.3 ns later), and all five
       decks completed. A sign-off run's ss_hot deck stopped at a flash latch edge at clock 52: a
       close decision swept the solver's step through 1.5 times the latch's time constant, where
       gear's Jacobian for the regenerating mode vanishes. The flash comparator now feeds its hold
       latch through equal buffers and has a regeneration pair twice as wide (comparator deck:
       regen_tau_ps 69.0 at ss_hot against 82.7, buffer_sag_mv at most 71). With it the ss_hot
       deck ran its 256 clocks (track 0.0604 %, ``signoff sim ... modulator --corner ss_hot``)
       and ``make steps`` completed all five decks again. The next sign-off run stopped at
       ss_cold in the supply ramp, on a hold latch that ramped up balanced while its StrongARM
       evaluated with CLK low; the hold latch now has a power-on preset (doc/failures.rst).
   * - R16
     - A clock of the whole circuit costs about 21 CPU-s under load, 80 % of it device
       evaluation, and CI ran 103 to 115 of its 120 minutes.
     - blocker
     - KLU in the whole-circuit run. A lean unit drive and Schmitt triggers after clkgen's delay
       nodes were built and measured (doc/failures.rst).
     - The modulator bench prints cpu_s_per_clock, points, iterations, rejected points and the
       device-load share; .ci/run prints its wall time. In the last whole run a clock cost 18.0 to
       19.3 CPU-s and CI took 5,953 s, against 9.4 CPU-s and 60 minutes (*open*).
   * - R17
     - 1 pF on IREF: isrc's current is 37 nA 5 us after power-up and within 0.1 % at
       0.17 ms (tt).
     - major
     - README: IREF at most 1 pF; sweeps begun within 0.25 ms discarded.
     - isrc schematic transient: tt, ss_cold, ff_hot.
