Column line settling
====================

clr leaves both Cs column plates at vss, so closing shs or shr pulls the column line down, and the pixel follower brings it back with a time constant near 90 ns at tt (8 uA sink). The benches read col at the sampling instants, so they could not see that col had not settled there. With the column level taken where it has settled (just before the next event that moves the line), the sampled Vrst - Vsig was 0.91 mV away from the settled difference at tt. A 16 uA sink gave 0.49 mV at tt and 0.97 mV at ss_3v0_85c. The sink now carries 24 uA, and the read spends fewer clocks on the hard reset (three instead of eight), so shs lasts 14 clocks and shr 13 clocks. shs opening kicks the column line by about 2 mV, which the follower takes back in about 25 ns, so the settled signal level is taken two clocks after shs opens, and the reset starts only then. The gain bench prints the sampled-settled difference for every die as settle_diff_mv.
