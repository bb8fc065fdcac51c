Design failures
===============

Each failure met while building the design, with its cause and the fix that stands now.

Whole-circuit operating point
-----------------------------

The operating point of the whole circuit did not converge. Dynamic gmin stepping, true gmin
stepping and source stepping all failed, and the transient operating point stopped with
``timestep too small``. The clocked latches, the floating top plates of the isolated spare and
the bistable sequencer bridges give the DC problem no unique solution. The whole-circuit bench
now starts its transient from a power-up state (``uic``) with the clock already running. The
first two decimated outputs (40 clocks) are dropped from the tracking figure, which covers the
start-up.

Time step stalled at the reference pins
---------------------------------------

The first 256-clock run stopped at 7.95 us with ``timestep too small`` at VREFP, and an earlier
start from zero stopped there at 76 ns. The bench held each reference pin through 5 ohm with no
capacitance, so the charge of the DAC switches had nowhere to go but through femtosecond time
constants. The bench now puts an estimated 1 pF of pad and ESD capacitance on every analog pin
and ramps the supply up over 100 ns.

The pad capacitance did not cure it everywhere. In the whole sign-off run the ss_cold run
stopped at 56 ns, during the supply ramp, and the ss_hot run at 5.5 us, again at VREFP, both
with ``timestep too small``. A 600 ns ss_cold run without the pad capacitance had gone through.
The start-up and the reference nodes of the whole-circuit deck are still numerically fragile,
so the row ``track`` stays open at the slow corners.

Sequencer image not found by d_cosim
------------------------------------

With ``sim_args=["seq"]`` Icarus could not open the compiled image, and ngspice went on with a
sequencer of no ports after only two warnings, so the selects never moved. The model card now
names ``seq.vvp`` and the bench fails on the messages ``Unable to open input file`` and
``mismatched XSPICE/co-simulator``.

Netlists made with the wrong kit
--------------------------------

The machine's ``PDK`` variable names another kit, and ``PDK ?=`` in the Makefile let it through,
so xschem read the wrong rc file and wrote no netlist. The Makefile now sets ``PDK`` itself.

First integrator of the wrong sign
----------------------------------

The first whole-circuit run drove v1 and v2 into the rails with the code stuck at 0. Sampling
the input on the unit's bottom plate and switching that plate to a reference, while the top
plate moves from VCM to the summing node, makes a non-inverting integrator, and ``v1`` had been
taken from the inverting side. The first integrator now takes v1 from the output that faces the
P-side summing node through Ci1, like the second integrator.

Quantizer gain of 0.58
----------------------

The seven comparator inputs (about 41 fF each) share the charge of the 400 fF feedforward sum,
so the flash saw only 0.586 (tt) to 0.569 (ff_hot) of (x + 2 v1 + v2)/4 against thresholds
drawn for the full sum. Smaller input devices would have pushed the comparator offset past its
4 mV limit. The ladder step is now 12.5 mV instead of 21.43 mV, so the thresholds follow the
attenuated sum and the quantizer gain is 0.98 to 1.01 over the corners.

Whole-circuit CPU time
----------------------

The plan gave the 256-clock whole-circuit run 10 CPU-minutes. The first cut took about 52 CPU
seconds a clock (3.7 hours a run): 2,034 PSP devices at about 14 us a device evaluation, about
350 time points a clock and five Newton iterations a point. ngspice evaluates every device at
every iteration, and XSPICE had cut trtol from 7 to 1 for the whole circuit because the
sequencer bridges are 'A' devices. The fixes were a spare swap made of transmission-gate latches
(304 to 118 devices a side), a DAC unit that chooses its reference by D behind one phase-2 gate
(47 to 35 devices), a ladder of eight resistors instead of 48, ``set xtrtol=7``, reltol 2e-3 and
a 2.5 ns step limit. A run now takes about 14 CPU seconds a clock (about an hour), still six
times the plan's figure. The modulator bench has a 100-minute limit and runs its two typical
simulations side by side.

Charge-path bench CPU time
--------------------------

With the clock running through all 17,000 to 23,000 clocks of a sweep, the charge-path bench
needed about 2.8 CPU seconds a clock (about 18 hours a run) against the plan's 20 ms. Each clock
costs about 60 time points and 260 iterations for the meas_cmp decision, the pump and the 16 DAC
units, which stay in the deck to hold the loop switches in their test states.

The bench now runs the clock only where an edge matters: the normal-mode lead-in, a few clocks
around every select change and discharge release, and a window around each unit's expected
trip, taken from a first pass with the clock held. Time keeps its nominal 50 ns a clock, so a
count is still an edge index. A run then takes about 25 CPU minutes, and it does not yet give a
figure. meas_cmp trips about 4 mV above VREF_MEAS at tt, 11 clocks after the predicted crossing,
and a mismatch sample moves the trip out of even a 23-clock window. In one tt sample the time
step stalled at the bench node that holds the summing node, which has 100 ohm and no
capacitance. Both are open: the trip must be predicted with the comparator's own threshold, and
the held nodes need their real capacitance.

Top-plate switch leakage at ff_hot
----------------------------------

At ff_hot the leakage into a selected charge node reached 21.1 % of the 2 nA charge current at
0 V (13.8 % at 0.2 V, 10.5 % at 0.4 V), against the 5 % budget. About 18.4 % comes from the
selected unit's own lv PMOS top-plate switches (6 um and 16 um wide, gates at VDD): gate-to-drain
tunnelling and drain junction current of about 17 pA a micron of width. The 16 um width is set
by settling at ss_cold, where the switch has only 0.6 V of gate drive. No fix is in place yet.
The row ``leak`` stays open in ``signoff/pending`` with this figure.

Block-level failures
--------------------

* The OTA's .ac decks latched at 0 V when a resistor across Ci closed the DC path, because it fed
  the common mode back as well. The decks now feed back only the differential part.
* Mirror devices of unequal finger width left the OTA's second stage 20 % off its current. All
  mirror devices now use 4 um fingers.
* The OTA's common-mode loop had only 12 degrees of margin because the 400 kOhm sense resistors
  and the load gates made a slow pole. 100 fF across each sense resistor gave 58 degrees or more.
* The comparator's difference pairs, with one tail per signal pair and one per reference pair,
  lost their gain at the outer thresholds. Each signal device now shares its tail with its own
  ladder tap.
* Ratioed signal and tap devices in the comparator gave threshold errors of up to 9 mV in
  proportion to k. The devices are now equal.
* An NMOS StrongARM with narrow PMOS loads left the preamp no headroom. The latch is now
  PMOS-input.
* The ff_sum reset switches left 5 mV at ss_cold and were widened.
* A 1 GOhm bench resistor on isrc's IREF pin drew 1 nA of reference current and made the first
  leakage figure 79 %. The leak deck now ties IREF as in test mode.
