Records and the renamed noise terms
===================================

When the noise bench came to name its terms by block, it printed the kT/Cs of each sample (noise_ktc_signal_uv and noise_ktc_reset_uv) in place of the figure of both samples (noise_ktc_cs_uv). The noise step of `make records` still read the old name, so `make records` on commit 0c52cf8 ran every other step and ended with status 2, naming the missing figure. The step now reads both samples' terms and writes their root sum of squares as the figure of both samples, which the kT/C comparison takes. Rerun on the same clone, the noise, ktc and summary steps ran and `make records` ended with status 0.
