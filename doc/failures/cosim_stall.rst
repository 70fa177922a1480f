Cosimulation path case
======================

A CI run on a fresh clone stopped making progress 25 minutes in, with three ngspice processes waiting in the kernel and using no CPU since their first minutes, and a second clone's run failed every whole-column bench at tt with "sel_rise out of interval", the check that the logic started a read. Both clones lay in folders whose names hold capital letters (from mktemp), and ngspice lower-cases the path in the d_cosim model's sim_args, so Icarus could not open the compiled logic ("Unable to open input file"). The cosimulation then had no ports, and ngspice either ran with no logic or waited for ever. Runs in the working tree, whose path is all lower case, never showed it. The deck writer now names the compiled logic relative to the project's root, where every bench runs, and refuses a path that ngspice would change. tcl/column.tcl also runs ngspice in the background and stops a run whose CPU time has not moved for 20 seconds, so that such a wait fails the bench at once instead of at signoff's time-out. tests/column.test checks both a run that finishes and one that waits.
