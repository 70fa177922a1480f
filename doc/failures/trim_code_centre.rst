Trim code centre
================

With four 12.60 um square Cf0 pieces a side, the nominal die trimmed to code 7 at tt with the gain 0.255 % below 2.000 (trim bench, column with the extracted core). At code 7 the gain read -0.227 % at ss_3v0_m20c, -0.260 % at ss_3v0_85c and -0.294 % at ff_3v6_m20c, so it moved by only about 0.07 % over the corners. The trim_typical and gain_error figures showed where the code landed, half of a 0.557 % step below 2.000, and not drift.

The Cf0 pieces are now 12.60 um x 12.57 um, 2.28 fF less Cf0 a side, and the trim bench at tt gives code 7 with the gain 0.028 % below 2.000. The generator centres the plate on the cell's origin, so the length keeps to a 10 nm grid, and 12.56 um would have put code 7 about 0.05 % above 2.000.
