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
start from zero stopped there at 76 ns. The bench held each reference pin through 5 ohm and 1 pF,
and the DAC drew its charge straight from the pins through femtosecond time constants. With the
sequencer's selects held static the same deck stopped at 227 ns with ``trouble with node vrefp``
at 19 Newton iterations a point.

The references and VDD are now decoupled on chip by refcap, each node with a direct capacitor
and a second one behind a damping resistor near sqrt(L/C), and every bench feeds its pins
through a package model (0.5 ohm and 1 nH of bond wire, 1 pF of pad) from a bypassed source.
The references ramp up with the supply, because a step into the decoupling through the bond
wire rang the pins and stopped the time step.

Code pins read during the supply ramp
-------------------------------------

The whole-circuit bench read the D pins from the first clock on, 51 ns into the 100 ns supply
ramp, where all seven sit near 0.6 V, and raised "a code pin sits between the logic levels". A
60-clock run stopped there, and every completed run would have failed the same way. Level checks
and figures now start after the power-up and the decimator's start-up, 40 clocks
(tally/codes.py): the tracking error uses only decimated outputs whose whole window lies after
clock 40. tests/test_codes.py covers a record with a ramp.

Time step stalled in the phase generator and the latches
---------------------------------------------------------

With refcap in place the whole circuit still stopped with ``timestep too small`` (cause
unrecorded) at different times in different runs: during the supply ramp at 46.8 ns (tt) and
64 ns (ss_cold), and at clock edges at 551 ns, 676.6 ns and 751 ns (tt) and 2.03 us (ff_hot).
The saved node voltages at each stop showed the internal nodes of the delay cells in clkgen
(nine dlygate4sd cells, four slow stages each) alternating in sign by about 15 mV from one
time point to the next at the 2.5 ns step limit, which is trapezoidal ringing of stiff nodes
that the step no longer resolves, and at the later stops the seven flash latches regenerating on
top of it. During the ramp the same chains flipped slowly while every gate passed mid-supply.

clkgen now makes its lead, gaps and clock delay with one rppd and cap_cmim node each, followed
by one inverter (66 transistors instead of 132), which also tracks over the corners more tightly
than gate delays: the gap is 1.10 ns at ff_hot and 2.02 ns at ss_cold (1.09 and 2.0 before), the
P1E lead 0.70 ns and 1.42 ns. The step limit of the whole-circuit run is 1 ns instead of 2.5 ns.
A 720 ns tt run that had stopped at 676.6 ns then went through with 139 time points and 655
Newton iterations a clock, no more iterations than the stalled runs spent per clock. method=gear,
itl4=100, rshunt=1e12, xmu=0.45 and reltol=5e-3 each still stopped.

Time step at the flash latch edge
---------------------------------

After the phase generator change, runs still stopped with ``timestep too small`` (cause
unrecorded) within a nanosecond after a falling clock edge, where the flash latches regenerate and
meas_cmp and the pump switch: 676.6 ns at tt, 726.5 ns at ff_hot, 926.9 ns at ss_cold and
1227 ns at ss_hot with the clock running through the supply ramp. The saved node voltages before
each stop alternate in sign from one time point to the next on the pump's phase and plate nodes
(about 100 mV), on the buffered clock (about 15 mV) and on the kit devices' internal nodes, which
is trapezoidal ringing of stiff nodes (cap_cmim has a 55 mOhm series resistor inside, a
femtosecond node) excited by every clock edge. Newton then fails on top of a regenerating latch.

Three recorded attempts on the whole circuit:

1. refcap and the package model on every pin, 2.5 ns step limit: stops during the supply ramp
   (46.8 ns at tt) and at clock edges (551 ns and 751 ns at tt).
2. rc delays in clkgen and a 1 ns step limit: a 720 ns tt run passed, 100-clock runs stopped at
   the latch edge at every corner (tt 1.68 us, ss_cold 0.93 us, ss_hot 1.23 us, ff_hot 0.73 us).
3. The clock starts after the supply and references are up (151 ns), with the 1 ns step limit: a
   100-clock tt run passed (126 time points and 660 Newton iterations a clock, 15.1 CPU seconds a
   clock alone). In the whole sign-off run the plain runs stopped at the latch edge of clock 117
   at tt (6.03 us), 39 at ss_cold, 28 at ss_hot and 157 at ff_hot. The tt run with TEST_EN
   raised completed its 256 clocks (0.080 % FS from the bench's analysis of its waveforms), but
   the bench fails as a whole with its plain run.

Also tried on the failing decks: method=gear, which damps the ringing and passed an 800 ns
ff_hot run but took 1.6 times the time points and more than 19 CPU seconds a clock at tt;
method=gear with reltol=5e-3 (stopped at 77 ns); a 0.5 ns step limit (an 800 ns ff_hot run
passed); xmu=0.4 (ss_cold stopped at 227 ns); itl4=100, rshunt=1e12, reltol=1e-3 and 5e-3; the
pump held idle (ss_cold stopped at 427 ns). On the ss_cold deck of the sign-off run, a 0.5 ns
step limit stopped earlier (727 ns), and gmin=1e-10 stopped at the same point with the same
iteration count, so it had no effect, and the stop is reproducible. method=gear with the 1 ns
step limit ran the same ss_cold deck through clock 49, past its stop at clock 39, with 240 time
points and 1,000 Newton iterations a clock (about 20 CPU seconds a clock), which a 256-clock run
inside the CI time cannot afford until the circuit's cost a clock comes down. None removes the
ringing at an affordable cost.

NaN from the MOS model at the latch edge
----------------------------------------

The stop itself is a NaN, not a stiff node. With ``set ngdebug`` the ss_hot deck of the sign-off
run reports every node as NaN before it stops at 1.57689 us, and ngspice never leaves that state:
every retry at a smaller step starts from the same poisoned iterate until the step reaches 1.25e-21
s, which is why the cause reads ``unrecorded``. A floating-point trap on invalid operations, armed
late in that run, caught the first NaN in a ``log`` of a negative number inside the PSP model of
``xls_p2.xm3``, the hv PMOS pull-up of a level shifter, sitting at a Vds of a few microvolts on the
pump level. The same trap on the tt deck, which stops at 6.02664 us as in the sign-off run, caught
the first NaN in ``xls_n2.xm1``, the hv NMOS of another level shifter. A one-device check puts the
same trap on an hv PMOS at terminal voltages of tens of volts, which only a Newton iterate thrown
far off reaches. The trapezoidal rule's step-to-step ringing of the internal source, drain and bulk
nodes of the kit devices feeds such iterates at the latch edge, where the largest steps meet the
fastest nodes.

Second-order gear removes the ringing. On the decks that stopped, gear with the 1 ns step limit
ran 3.2 us (61 clocks) at ss_hot, ss_cold and ff_hot without a stop, where the trapezoidal rule
had stopped at clocks 28 and 39 and xmu=0.3 at clock 19 at ss_hot and during the supply ramp at
ss_cold. Gear with trtol raised to 12 or 20 (to win back time points) stopped during the supply
ramp, so trtol stays at 7. The whole-circuit bench now runs on gear. It costs about 1.5 times the
time points of the trapezoidal rule (214 against 139 a clock at tt) and 1.4 times the CPU: about
20 CPU seconds a clock with the machine loaded, so a 256-clock run takes about 90 minutes.

Step limit of 2.5 ns during the power-up
----------------------------------------

With gear, the 1 ns step limit took about 35 accepted points a clock between the edges, where the
loop only holds its charge. A 2.5 ns limit stopped with ``timestep too small`` at 47.6 ns, in the
supply ramp at about 0.57 V, with either solver. The VDD ramp now has a corner every nanosecond
until the clock starts, which holds power-up to 1 ns steps, and the limit is 2.5 ns after it.
With the KLU solver as well (the same steps and iterations as the default solver, an eleventh of
its factoring time) a 100-clock run costs 15.2 CPU-s a clock at tt and ss_cold against 18.1 and
18.2 before, with two runs side by side. The tt codes are unchanged. At ss_cold the flash
latches resolve during the ramp as the numerics fall, so the record diverges under any change of
step control, and the 100-clock track figure moves within 0.067 to 0.092 % between such runs.

The next whole sign-off run on those settings (extracted array) stopped both tt decks with
``timestep too small`` and ``cause unrecorded``, the test-mode deck at 4.077 us (clock 78) and the
plain one at 12.15 us (clock 240), beyond the 100 clocks the comparison had run. The bench is back
on the 1 ns limit and the default solver, with which every corner had run its 256 clocks, and the
cut of about 16 % is withdrawn until a 256-clock run at every corner shows the larger step holds.

Tracking error at ss_cold
-------------------------

With gear the whole circuit converted through its 256 clocks at every corner, but ss_cold tracked
at 2.90 % FS against 0.013 to 0.089 % at the other corners, and its codes alternated by two or
three levels from clock to clock over stretches of the record. A least-squares fit of the
decimated output against the decimated input showed a gain of 0.861 with 0.38 % left over, where
the other corners gave 0.999 to 1.001: a gain error of the signal transfer, not a limit cycle.

One dac_unit on ideal phases, with its summing node held at VCM, showed the cause. When the bottom
plate stepped from VREFP down to the input in phase 1, the top plate was pushed down with it and
pulled the inner node INR along, because INR reached VCM only through a 6 um PMOS (3.6 kOhm at 0.6
V at ss_cold, with 0.6 V of gate drive on a threshold raised by the cold). With INR low the guard
PMOS lost its drive as well, and the plate had not returned to VCM when P1E opened. The sampled
voltage was 75 mV off at an input of 0.45 V after a 0.9 V reference, and 15 mV off at 0.6 V,
against less than 0.6 mV at tt and ss_hot. The error weighs the input less than the reference,
which is the gain of 0.86.

The inner node's switch to VCM is now as wide as the guard (24 um): the same single-unit check
leaves at most 0.22 mV at ss_cold, and the whole circuit tracks at 0.167 % FS there with a gain
of 0.998 (``signoff sim signoff/rocca_tally.toml modulator --corner ss_cold``, schematic). The
settle deck at ss_cold improved from 17.8 to 15.2 ns, and leak at ff_hot stayed at 3.61 %.

Loop-gain deck without an operating point at ff_hot
---------------------------------------------------

After the guarded plate switch of dac_unit gained its NMOS gate pass, ota_loop found no operating
point at ff_hot (gmin and source stepping failed, and the transient operating point did not
finish inside the deck's limit), and ``make crossings`` found the same at fast and hot with slow
passives. With the inner node's switch to VCM widened (see the slow-cold gain error below) ff_hot
found its point, but ss_cold then wandered through gmin stepping for more than 5 minutes. The
search, not the circuit, was at fault: the deck holds twelve loops of up to 16 units each, all
started from zero. A ``.nodeset`` of every summing node and output at the common mode lets the
ss_cold deck find its point in 76 s, and gives 72.9 / 100.6 deg differential and 67.3 / 69.7 deg
common mode, as before. ``signoff sim`` of ota_loop then met both rows at every corner.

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

The bench runs the clock only where an edge matters: the normal-mode lead-in, a clock at each
release, and a window around each counted unit's predicted trip, taken from a first pass with the
clock held. Time keeps its nominal 50 ns a clock, so a count is still an edge index. It counts
the first unit of each side, the worst unit of each side by the held pass and the spares, and
prints the held-pass error of all 14 units. A run still takes 730 to 1530 CPU seconds against the
10-minute budget, so the budget is not met.

Charge-path trip window and node charge
---------------------------------------

meas_cmp tripped about 4 mV above VREF_MEAS at tt, 11 clocks after a crossing predicted at
VREF_MEAS, and a mismatch sample moved the trip out of even a 23-clock window. The bench now finds
the trip level with meas_cmp itself: a probe deck ramps a replica node at 2 nA with the clock
running (its offset reads +1.66 mV at tt, +3.9, -3.0 and +6.8 mV in the ff_hot samples). The
probe's level still moves by about 1 mV with solver tolerances. The probe's replica plate settled
at 0.6 V through gate leakage until it was started at 0 V.

meas_cmp keeps its last decision: after a held stretch that ended high, its first decisions read
high below the threshold. The last decision before every window is therefore a low one, and four
or more clocks of warm-up give the free-running trip.

Every operating point of the charge-path netlist needs gmin stepping (about 4.5 s each), so the
node capacitance from .ac at five bias points took 10 minutes. It is the charge of a held 0 to
0.4 V step of the joined node instead. A 0.5 us linear step on a 250 ns step limit integrated a
spiky current and put single units up to 0.5 % off, which showed as outliers in both the
held-pass and the count comparison (p5 2.07 % and n2 1.00 % at tt sample 3). The step is now a
2 us raised-cosine ramp on a 100 ns step limit. Rerunning the held ramps with reltol 1e-4 moved
every unit by the same -0.003 to -0.030 %, so the ramps were never the cause.

With the clock running, meas_cmp trips 8 to 9 clocks after the held ramp crosses the probe's
level at tt, and 11 to 15.5 clocks after at ff_hot, which the replica probe does not capture, and
it can trip early in the first clocks after a gated window opens. The windows open 16 clocks
ahead of the prediction, reach 20 clocks after it and need 12 decisions of 0 before the trip. A
unit that misses its window is aimed again by the median offset of the units that tripped, and a
second miss fails the run.

Charge-path time step at the board node
---------------------------------------

Some probe and count decks stopped with ``timestep too small`` naming the board node of the VDD
package model, for example at a meas_cmp decision taken with its preamp outputs balanced at
201.177 us at ff_hot. The board node is the first node that ngspice tests, so the name points
to a NaN in the solution, the same stop as in the whole-circuit run. The bench reruns such a
deck once with first-order gear and prints the retry. A trapezoidal retry was dropped, because
that rule's ringing is what feeds the NaN; in the sign-off run of commit d39a6e5 it rescued only
the held pass of ss_cold sample 2, whose count then missed its windows.

First unit after entering test mode
-----------------------------------

At tt without mismatch the first unit, p0, read 2.77 % against its capacitance ratio while every
other counted unit stayed within 0.11 %. Its vmeas climbed at 12.3 mV/us in the first 2 us after
release against 7.8 mV/us later. The gate of the selected unit's guarded plate switch was pulled
up to the lift level only through a PMOS, nearly off with vmeas at 0 V, and the plate and inner
node falling from 0.6 V on selection kicked that gate to -0.27 V, from which it took about 2 us
to recover, well into the ramp. Later units are selected just after the previous trip, with the
lift level near 0.8 V, so their gate settles inside the discharge. An NMOS pass (0.3/0.13 um,
gate ISO) now sits beside that PMOS. p0's early slope went to 7.56 mV/us, in line with the other
units (7.5 to 7.8), with ports and normal mode unchanged. leak (3.61 % at ff_hot), settle
(17.8 ns at ss_cold) and isrc (0.0044 % at ss_cold) read as before.

Charge path at the slow corners
-------------------------------

No ss_cold or ss_hot run of the charge-path bench gave a figure, for four causes.

* With the pump unclocked the count deck had no DC solution at ss_cold, so ngspice fell back to a
  transient operating point that left isrc's 2 nA mirror tens of microseconds from settled (IREF
  at 0.66 V against 0.71 V), and p0 ramped 30 % fast. ``rshunt=1e12`` lets gmin stepping converge
  (about 0.4 pA at vmeas, the same for every unit), and the count deck holds the pump's reservoir
  through 1 kOhm as the held pass does.
* The single release clock came after the discharge switch had opened, and meas_cmp's flip back
  to 0 put about 1.4 mV on the floating node, so every unit but the first ran about 4 clocks
  ahead of the held pass. Two clocks now run at the end of each discharge.
* The held pass's 1,500-clock spacing left vmeas near 0.55 V before the next ramp, which then
  started 1.4 mV lower than after a count. The held ramps are now spaced by the stepped hold's
  prediction plus 30 clocks.
* The clocked trip level on the real node differs from the replica probe's by -2 to +9 mV with
  corner and sample. A calibration deck counts p0 in a 54-clock window, and its shift against the
  held pass aims every later window (12 fresh clocks, 4 early, 8 late). The probe takes the first
  1, as the sequencer does, because meas_cmp dithers after its first trip (1, 1, then 0 for seven
  clocks at ss_hot sample 1).

Every ss_cold and ss_hot sample on the schematic then met both rows (0.035 to 0.214 %, spares
1082 to 1132). Decks that stall are retried with reltol 1e-4, which passed 4 of 4 stalls where
first-order gear passed 1. The stalls fall 0.32 to 0.54 us after a select, where a discharge
ends, or inside a count window; the device behind them is not found.

Two trip levels of meas_cmp on the extracted array
--------------------------------------------------

With the extracted array in place the ratio missed at tt (0.900 % at sample 1 and 0.699 % at
sample 2 of the sign-off run, no figure at sample 3) and at ff_hot sample 1 (0.699 %), while every
ss_cold and ss_hot sample met. In the clocked windows meas_cmp reads 1 first at vmeas = 402.5 to
402.9 mV (tt sample 1), then 0 for about ten clocks, then 1 from 405.8 to 406.4 mV on. The same
two levels came with windows opening 16 and 32 clocks ahead of the aimed trip, so they are no
settling after the gated clock restarts. A window that opens inside the dead band between them,
or whose fresh-zero count rejects the first 1, counts the later level, about 10 counts high, and
a window that holds the first 1 counts the earlier level; units aimed differently then disagree by
up to 0.9 %. The sequencer stops at the first 1, so the first level is the one to count. A
decision-dependent kickback onto vmeas is the likely cause of the dead band (meas_cmp alone on a
280 fF node tripped at 403.5 mV on both of two ramps, without the falling back). On the schematic
tt sample 2 showed one level (398.5 to 398.9 mV). The windows must hold the first 1 of every unit, and the dead
band must be found in meas_cmp. ``ratio`` and ``spare_count`` stay open.

Stop in the supply ramp at meas_cmp's output latch
--------------------------------------------------

From a fresh clone both tt decks of the whole circuit stopped at 56.0068 ns, with VDD near
0.66 V in its ramp, with ``timestep too small`` and ``cause unrecorded``, the same on every rerun.
Under the floating-point trap (``make trap``, benches/fptrap.c) the first NaN came from the PSP
model of ``xunit_ns.xmgp`` in the step to 56.84 ns, handed an iterate with its bulk (VDD) at
1,227 V. The trap's watch of the iterates before it showed every node within the supply until
one Newton step put meas_cmp's latch node Q at 157 V, the next put its NAND at 56 V and a DAC
switch at -4.8 kV. Just before the stop Q and QN sat at 0.34 and 0.47 V with VDD at 0.655 V: the
NAND hold latch behind the StrongARM was powering up balanced. A latch at its balance point
regenerates with a time constant that grows as the supply falls, and when the time step comes
near that time constant the Newton matrix is nearly singular, so one step throws the iterate
far off, and the PSP model, which has no limiting of its own, returns NaN.

The hold latch's second gate is now a NAND with an inverted input driven by DIS (sg13g2_nand3b_1),
so while DIS is high (normal mode and every discharge, and throughout the power-up) QN is held
high and Q follows QA alone: the latch has no loop until a count begins. The sequencer reads
meas_cmp only while counting, so nothing it sees changes. The 100-clock tt run then went through
both decks (0.0913 % FS tracking, the same with TEST_EN raised, 3.0 mW; 20.8 CPU-s a clock with
other runs on the machine, schematic blocks with the extracted array).

Power-up resolving all at once under another step sequence
-----------------------------------------------------------

With the hold latch fixed, the same decks under a perturbed step sequence (``make steps``: reltol
1.5e-3 in place of 2e-3, the clock 0.3 ns later) stopped in the supply ramp again, at 49.4 ns at
tt and 64.7 ns at ss_cold. The trap named other devices each time (a level shifter's hv PMOS at
tt, meas_cmp's bias diode at ss_cold), and its watch showed the first iterates off the supply on
the spare's select latch and level shifter, the isolation gates of the spare units and spare_mux's
select decoders. A probe of those nodes showed why: up to about 0.5 V of a 100 ns ramp the
logic's subthreshold currents could not follow the supply (about 60 nA is needed to move a 5 fF
node at 12 mV/ns), so every gate output, phase and latch node sat near mid-supply, set by
coupling, and near 0.55 V they all resolved within about a nanosecond. With that many nodes
regenerating in one step the Newton matrix is nearly singular.

Supply and references now ramp over 1 us, RST_N is released 20 ns after the ramp and the clock
starts 51 ns after it. Over the first 1.25 us both step sequences then ran through at all four
corners (2,088 to 2,302 time points, about 7,900 Newton iterations at tt, some four clocks' worth).

Stop at a flash latch edge at ss_hot
------------------------------------

With the 1 us ramp, KLU and the 1 ns step limit, the ss_hot deck of the whole sign-off run stopped
at 3.67725 us, at the falling CLK edge of clock 52, with ``timestep too small``. Under the trap
(``make trap``) the same deck reached 3.67737 us, about 1.4 ns after CLK fell: the
solver had taken steps of 10 to 120 ps with four to ten Newton rounds each, every iterate within
the supply, and the first iterate of the step to 3.677369 us put flash comparator 4's NOR hold
latch input at 11 kV and its StrongARM's reset node at -14 kV. The NaN followed in guard_drive's
input device. This is the regeneration of a latch deciding on a small input, at the slow corner
where it is slowest, meeting a step near its own time constant. Earlier runs stopped at latch edges
in the same way (clocks 78 and 240 at tt).

A regenerating pair with capacitance C and net negative conductance g grows as exp(t/tau), tau =
C/g. Second-order gear solves each step with the Jacobian 1.5 C/h - g for that mode, which
vanishes at a step h of about 1.5 tau: there the linear step has no bounded answer, and PSP, which
has no iterate limiting, is handed kilovolts. The truncation error lets the step grow past 1.5 tau
whenever the latch's imbalance is a few millivolts or less, since the error scales with the
imbalance, so every close decision sweeps the step through that value at least once, and a run of
about 7,000 decisions meets a near-zero Jacobian now and then. Two things in the cell made it
worse. The NOR hold latch hung directly on the StrongARM's outputs, so both of its inputs rose
together to the common-mode peak of the decision (0.54 V at ss_hot) and it regenerated in the same
moment as a second, coupled loop, and its state loaded sp and sn unequally (a systematic offset of
-0.07 to -0.13 mV). The regeneration pair was small (0.7 and 1 um), so tau was 83 ps at ss_hot
and 157 ps at ss_cold.

The fix is in the comparator. sn and sp now drive two equal sg13g2_inv_1 buffers, which feed a
NAND hold latch, so the hold latch sees either both inputs high (at most 71 mV of sag on the
deck's decisions 100 uV beyond the trip point) or one clean falling edge, never a balanced pair; and the regeneration pair is
twice as wide (1.5 and 2 um). The comparator deck (`signoff sim signoff/rocca_tally.toml
comparator`, schematic, adopted cell against the previous one) gives:

====================== ============== ============== ============== ==============
figure, before / after tt             ss_cold        ss_hot         ff_hot
====================== ============== ============== ============== ==============
regen_tau_ps           31.3 / 26.1    156.9 / 124.2  82.7 / 69.0    25.7 / 21.5
decision_ns            0.572 / 0.603  0.959 / 1.046  0.867 / 0.899  0.400 / 0.427
offset_mv (middle)     -0.093 / 0.004 -0.071 / 0.001 -0.103 / 0.004 -0.132 / 0.004
kickback_mv            0.061 / 0.115  0.028 / 0.060  0.025 / 0.057  0.104 / 0.163
buffer_sag_mv (after)  49.5           32.6           65.8           71.0
====================== ============== ============== ============== ==============

Decision stays within the 1 ns of ss_hot. The kickback doubles with the wider pair but stays
below 0.2 mV against 25 mV between thresholds. With the new cell the ss_hot deck at the sign-off
settings (``signoff sim signoff/rocca_tally.toml modulator --corner ss_hot``, extracted array) ran
its 256 clocks and tracked at 0.0604 %, and ``make steps`` completed all five decks with the same
track figures as before to the printed digits (0.0237 / 0.179 / 0.0752 / 0.108 %). The hazard is made
smaller and rarer, not removed in principle: a decision on a few microvolts still sweeps the step
through 1.5 tau.
Flash hold latch in the supply ramp at ss_cold
----------------------------------------------

The first sign-off run with the buffered flash latch stopped its ss_cold deck at 677.3 ns, in the
1 us supply ramp at 0.73 V. The trap (``make trap``) showed the iterates leaving the supply at the
NAND hold latch of flash comparator 0 and a kilovolt step one round later. While CLK is held low
in the ramp, LAT is high, so every StrongARM evaluates on a near-zero input from the start of the
ramp. A saved run to 677.2 ns showed sp and sn drifting apart only slowly (0.48 / 0.24 V), the
buffers at mid-supply, and the hold latch balanced (q 0.400 V, qb 0.394 V) as VDD rose, so it
resolved in the ramp on a step near its own time constant. The NOR latch before it had the same
exposure, and the lean unit drive (above) stopped in the same way at 430 ns at tt.

The hold latch now has a power-on preset: a 2 by 2 um MIM capacitor from q to VSS and one from qb
to VDD. The same deck then held q at 0.11 V against qb at 0.27 V by 300 ns, resolved comparator 0
before 677 ns and ran on into the clocking, and copies of the four ``make steps`` decks (reltol
1.5e-3) cut at 1.3 us completed their power-up and first clocks. Because the StrongARM is isolated by the
buffers, the preset adds no offset. It does slow the hold latch: decision_ns rises to 0.676 /
1.178 / 1.030 / 0.472 ns at tt / ss_cold / ss_hot / ff_hot (comparator deck), 30 ps over the 1 ns
planned at ss_hot. A single 1.2 um capacitor on qb alone, tried on copies of the comparator
deck's netlist, gave 0.920 ns at ss_hot and 1.066 ns at ss_cold, and the failing ss_cold deck
with it passed the ramp; it is the next step, once a whole run can be spent on it.

Schmitt triggers after clkgen's delay nodes
-------------------------------------------

Each of clkgen's four RC delay nodes was followed by a six-transistor Schmitt trigger (about 230 mV
of hysteresis) in place of its single inverter, with the resistors shortened to keep the gaps, to
give the phases sharper edges and fewer time points. With the old resistors the gaps grew (1.46 ns
at ff_hot, 2.89 ns at ss_cold), because the trigger's levels sit away from mid-supply. clkgen's own
deck at the whole circuit's settings took 3.7 % fewer time points but 12 % more Newton iterations,
and the whole circuit at tt (40 clocks after a 1 us ramp, schematic blocks with the extracted
array) stopped at 1.628 us, in its eleventh clock. The trap's watch put the first iterate off the
supply at the gap trigger's feedback device (-622 V), then on P2B's driver: a Schmitt trigger
regenerates at every switching, and the regeneration met a time step near its own time constant as
the flash latches do. The single inverters stay, and clkgen is unchanged.

Cost of a clock
---------------

Device evaluation takes about 90 % of a clock's CPU with KLU (712 of 794 s on a 40-clock tt run
after the 1 us ramp, with other runs on the machine), so the cost follows the Newton iterations
times the number of MOS. Four changes were measured on that 40-clock deck or on 100-clock runs:

1. KLU in place of the default solver: the same steps and iterations at 0.874 of the CPU. Kept.
2. A 2.5 ns step limit after the power-up: 9,523 time points and 38,087 iterations against 10,784
   and 41,406 with 1 ns, 11 % less CPU. An earlier sign-off run on that limit stopped both tt
   decks at latch edges (clocks 78 and 240), so the limit stays at 1 ns. itl4 = 25 changed
   nothing: the rejected points (about a fifth) are truncation-error rejections.
3. Schematic-level Schmitt triggers in clkgen (above): more iterations and a stop.
4. One lean drive a unit: a 20-MOS cell holding the select latch (pass gate open while P2 is
   low, inverter and long keeper), three-MOS NAND drivers on a shared footer and the two
   inverters, with DB made once per code bit and a 41-MOS spare selector in place of spare_mux.
   The DAC cells fell from 876 to 672 MOS and the whole circuit from 1,566 to 1,362, and settle
   (14.4 / 16.1 ns at ss_cold / ss_hot), leak (3.611 %), ota_loop (66.3 / 59.4 deg at ff_hot)
   and psrr held. A 100-clock tt run under the perturbed step sequence and the 100 ns ramp cost
   21.0 CPU-s a clock at 288 time points a clock, against 21.8 CPU-s and 301 points for the
   adopted circuit under the same sequence after the 1 us ramp (``make steps``), and with the 1
   us ramp the circuit stopped at 430 ns in the power-up, on the StrongARM and NOR latch of
   flash comparator 0 resolving as the supply passed 0.5 V. It is not adopted. The flash
   comparators' output latches have no defined power-up state, and a change of step sequence can
   bring the same stop to the adopted circuit. Its first spare selector fed the spare's latch from a
   seven-high PMOS stack that could not overdrive the keeper at ss_cold (the latch node stuck at
   0.45 V); two restoring inverters and 2 um keepers mended it.

Top-plate switch leakage at ff_hot
----------------------------------

At ff_hot the leakage into a selected charge node reached 21.1 % of the 2 nA charge current at
0 V (13.8 % at 0.2 V, 10.5 % at 0.4 V), against the 5 % budget. About 18.4 % came from the
selected unit's own lv PMOS top-plate switches (6 um and 16 um wide, gates at VDD): gate-to-drain
tunnelling and drain junction current of about 17 pA a micron of width. A test-mode gate level,
a well at the pump level and narrowing all fell short in one-device checks.

Each unit now has a guarded plate-side switch: a 24 um lv PMOS between the plate and the two
top-plate switches, with its well on the inner node. In test mode the inner node of the selected
unit is held at vmeas by the shared follower guard_drive, and the guard's gate sits about 0.3 V
above it, so the plate sees almost no voltage across a junction, a channel or an oxide. The
switch to the summing node was widened from 16 um to 32 um because it is now in series with the
guard. The leak deck at ff_hot reads 3.61 % at 0 V (2.48 % at 0.2 V, 2.11 % at 0.4 V), and the
deck prints each device's gate, junction and channel current.

Guard follower offset and ringing
---------------------------------

The first guard_drive left the guard line 49 mV above a plate at 0 V at ff_hot, because with the
input wells on the tail the first stage could not pull the output device's gate above the tail.
The input wells now sit at VDD, the output sink is 10/0.13 um and the pull-up 0.3 uA, which
leaves 4.8 mV. A 0.1 uA pull-up made the follower overshoot by about 24 % on a step, so it stays
at 0.3 uA with a 0.4 pF Miller capacitor (11 % overshoot).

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
