Phase order at auto-zero opening
================================

az and pre opened on the same clock edge, and the clear-kick compensation (2.2 pF through 5 kohm) loaded the az driver, so az fell in 3.6 ns to 6.6 ns and pre opened 0.1 to 0.2 ns before it. The Cf far plates were released before the summing nodes, a fixed step landed on inp and inn, and the open-loop OTA drifted to Vod = +0.17 V (tt) in the dead clock before amp. pre now opens a clock after az, with amp a clock later still, and the compensation network has its own driver (az_comp). The sequencer test checks that az opens one clock before pre in every read.
