Code bits that stood from the operating point
=============================================

The column fixture drove code_in0 to code_in3 with DC sources, so each bit stood at its level from the operating point on and never changed. On a deck of an ss die at 3.3 V and 27 C at code 8, the array held code 8 with the default time step of 1 ns, but held code 0 when the same deck ran with a largest step of 1.5, 2 or 3 ns, or with the KLU solver: code_load rose at reset and the logic loaded 0000. The gain then read 2.0804 in place of 1.9848, and every column level moved by 1.7 to 3 mV, which is what an earlier trial of longer steps took for the error of the step itself. The run's own code check (production::check_run) refused such runs, so no figure came from one, but whether a deck loaded its code depended on the step. Each bit is now its value times a step that rises 20 ns before reset ends, so the logic sees every bit change; the same deck then held its code at every step tried (1, 2, 3 and 4 ns) and with KLU, and gave the same gain with KLU as with Sparse. A session sets the next code by the gains of these sources.
