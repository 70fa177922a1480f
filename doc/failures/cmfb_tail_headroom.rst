CMFB tail headroom
==================

cmfb_range over each corner's output range showed the CMFB tail devices below saturation at both ss corners (-65 mV at ss_3v0_m20c and -22 mV at ss_3v0_85c), because an output 0.6 V under vocm at 3.0 V puts the pair source only 0.76 V lower, at 0.10 V. Running the pairs at 60 mV and the tails at 80 mV of overdrive raised the margin to 0.5 mV and 47 mV, which is not enough. The pairs now sense each output and vocm through a 0.2 V level shift (1 uA from a quarter copy of the bias PMOS reference through 200 kohm of rhigh, with the reference side's current returned by an NMOS sink so that the vocm tap carries none), and the tails keep at least 0.23 V at every corner. With 1 um pairs the shift resistors and the pair gates put a pole near 6 MHz into the common-mode loop and pm_common_mode fell to 48.6 degrees at ss_3v0_m20c. The pairs are now 0.5 um long, which gives at least 62.6 degrees.
