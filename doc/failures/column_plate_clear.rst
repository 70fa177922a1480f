Column plate clear level
========================

clr took both Cs column plates to vss, so closing shs or shr pulled the column line from about 1.5 V to 1.15 V at ss_3v0_85c, and the line and the sampling reference recovered together with a time constant near 110 ns. The benches took the settled reset level at clock 36, one clock after shr opened and 14 clocks after it closed, where the line was still rising: on a whole-column run of a dark, a bright and two dark reads at ss_3v0_85c (code 7, schematic stage and extracted core, outside CI) the bright read's reset level rose another 0.5 mV up to clock 38, so the sampled Vrst - Vsig lay 0.58 mV from the truly settled difference while the bench printed 0.27 mV.

The plates are now cleared to vsample. With az closed both plates of each Cs meet on the sampling reference, so the clear draws no net charge from it and the clear-kick compensation (2.2 pF stepped by its own driver through 5 kohm) is gone. vsample sits a little above the reset level of the column, so shs and shr start the line near where it settles. The light for the next read now starts at clock 39, and the settled reset level is taken just before it, 17 clocks after shr closed. The benches read the line's time constant from its tails and fail when a settled level lies fewer than five time constants after the switch that loaded the line. On the same run the bright read's sampled difference lies 0.21 mV from the settled one, and trim_span at ss_3v0_85c gave 0.15 mV with a line time constant of 99 ns, 6.4 time constants before the settled instants.
