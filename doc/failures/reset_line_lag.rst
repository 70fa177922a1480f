Reset row line lag
==================

The 20 kohm reset row line that cured the reset kick (see the note on the reset kick leak) also slowed the falling edge of rst_pix at the pixel. At ss_3v0_85c the three reset clocks then left a bright photodiode short of a full reset, so the dark read after the brightest read of inl lay 0.54 % of full scale above a dark read after a dark one (the CI run of commit 87c99e4), against 0.005 to 0.038 % at the other corners. The row line is now about 5 kohm (rppd, 1 um by 19 um) with the same 1 pF. Its rising edge is still slow enough to drain the reset PMOS's channel charge to vdd, and `signoff sim signoff/column.toml inl --corner ss_3v0_85c` then gave a lag of 0.024 % of full scale with an INL of 0.019 % and a column swing of 1.083 V (extracted core).
