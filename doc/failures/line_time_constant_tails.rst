Time constant of the column line from its tails
===============================================

The benches read the column line's time constant from its distance to the settled level at two instants after the sampling switch closed. Taken 8 and 12 clocks after the switch, the tails of dark reads were a few tenths of a millivolt, and the photodiode's droop over the same window made them look slow: trim_span at tt printed 231 ns and failed the five time constants. Taken 4 and 8 clocks after the switch, with tails under 0.5 mV left out, the line read 57 to 84 ns at the four corners. The first CI run of that rule then failed one gain die at ff_3v6_m20c, whose line had settled within 0.5 mV by 8 clocks in every read, so no tail was left to read. A tail too small at 8 clocks is now read from 2 and 4 clocks. The same run found the sampling block bench of the model stopping its transient at clock 37, before the settled reset level that moved to clock 39; it now runs one clock past it.
