Column sink bias noise
======================

With the column sink raised to 24 uA and its bias replica left at 2 uA, the noise of the bias chain (the iref diode, the PMOS reference, the vbn_col copy and its replica diode) reached the sink through a 1:12 mirror, and the noise bench gave 389 uV at tt, of which 326 uV fell in the signal and reset samples. A gate filter of 500 kohm and 1 pF in the sink brought the read noise to 284 uV, but its 650 ns time constant carried each read's disturbance of the sink gate into the next reads, and inl gave a lag of 0.11 % FS at tt and 0.16 % FS at ss_3v0_85c (0.03 % FS with the filter shorted, 0.26 % FS with 4 pF). The filter was removed, and the vbn_col replica now carries 8 uA, a third of the sink current. The read noise is then 307 uV at tt, inside its 400 uV limit and above the 300 uV stretch, and the lag is 0.009 % FS.
