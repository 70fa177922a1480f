Model sample gain
=================

The first cut of the column model took each sample as the column line itself, with Cs, Cf0 and the trim units read as admittances of the extracted core. Worked out from the model bench's tt figures, it would have lain about 0.1 % below the transistors' held gain, the whole of the specification's agreement limit. The sampling switches inject a charge that follows the column level, and the column line and the sampling reference are not fully settled when the plates are sampled, so a sample is a little more than the column line. The model now multiplies each sample by a_sh, which the model bench measures. A first a_sh, taken from a shortened sequence with the photodiode held by a voltage source, gave 0.044 % at tt but 0.109 % at ss_3v0_85c. a_sh is now taken from a primer, a dark and a bright read of the stage, the pixel, the photodiode, the row line and the drivers with the sequencer's phases, and the CI run of commit 882a6cf gave model.gain_diff_pct of 0.009 to 0.012 % at the four corners.
