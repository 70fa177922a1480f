Reset kick and photodiode leak
==============================

The crossing runs at fast process, 3.0 V and 85 C found the reset level still falling after shr had sampled it, so the sampled Vrst - Vsig lay 1.9 mV from the settled one (3.1 mV at 3.6 V and 85 C), against the 0.4 mV that the column needs. The reset PMOS turned off on a 2 ns edge and left most of its channel charge on the photodiode, which then sat 0.11 to 0.13 V above vdd, and the follower lifted it further while sel was low. The photodiode's p+ junction to the PMOS n-well was then forward-biased, and at a fast, hot corner it drained the photodiode by 1.7 mV a clock. The reset now reaches the pixel through a row line of about 20 kohm and 1 pF, whose slow rising edge turns the PMOS off gradually, so that its channel charge drains to vdd. The same crossing then gives 0.15 mV (trim_span), and the project row column_settling_ff_hot_low_supply holds it in CI. The row line was later cut to about 5 kohm, because 20 kohm left a bright photodiode short of a full reset at ss and 85 C (see the note on the reset row line lag), and its rising edge still drains the channel charge to vdd.
