Overload and the filtered sink bias
===================================

With the sink bias filtered (30 kohm and 5 pF in the stage), a read lit at twice full scale turned the pixel follower off, and the column sink pulled the column line to 0 V. Its cascode and its 77 um device then left saturation, their gate charge kicked the filtered vbn_col, and the sink current was still recovering when the same read sampled its reset level. The next dark read lay 5.4 mV of Vod (0.27 % FS) below a dark read after a dark one, against 0.4 mV without the filter (whole-column runs at tt, code 7, a dark, a dark, an overloaded and two dark reads, outside CI). A power-up run showed the same thing, because the photodiode starts at 0 V and makes the primer an overloaded read: the first read after the primer lay 0.17 % FS from the fourth.

10 pF on vbn_col with no resistor left 1.5 mV. An NMOS clamp from vdd to the column line, with its gate on vlo, now holds the line near 0.3 V at tt in an overload, so the sink stays saturated. With a 4 um clamp the line stopped at 0.17 V and 0.6 mV was left; with 16 um it stops at 0.31 V and the next dark read lies 0.47 mV off, as without the filter. The clamp stays off over the read range: inl at ss_3v0_m20c, where the column line goes lowest, gave 0.0215 % FS with it and 0.0214 % FS without it.
