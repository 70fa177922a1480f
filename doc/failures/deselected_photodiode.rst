Photodiode above vdd while the row is deselected
================================================

The dark-level run of `make characterise` holds start low after a read, so that the next read integrates for ten times the read's own 1.88 us. At tt the dark Vrst - Vsig grew from 1.3 mV to 70 mV of column, and the dark Vod + Vpre from about 1 mV to 139 mV. When sel falls, the follower's source is released and rises towards pd less a threshold, and the follower's gate capacitance lifts the photodiode about 0.2 V above vdd. The photodiode's p+ junction to the reset PMOS's n-well is then forward-biased and drains it at about 4 mV/us, and when sel rises again the photodiode falls back by the same 0.2 V. In back-to-back reads sel is low for one clock only, so every bench before this run missed it.

The reset PMOS was narrowed from 0.6 to 0.45 um, which takes the reset kick above vdd from 12.9 mV to about 9 mV, and 0.3 um left a bright photodiode short of a full reset. The bootstrap of the deselected row is a matter of the array: a photodiode reset level some 0.3 V below the n-well (a pixel reset supply under vdd) would keep the junction off. Until then the datasheet states the dark level against integration time and temperature, and reads that follow a pause of the row must be dark-corrected with a dark read taken after the same pause.
