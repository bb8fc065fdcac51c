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
