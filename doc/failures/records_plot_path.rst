Records summary looked for a plot in the wrong folder
=====================================================

`make records` ran every step and then ended with an error, because its summary required doc/ramp_inl.png, while tcl/record_plots.tcl writes the ramp INL plot to build/records/ramp_inl.png (only doc/mc_gain.png goes into the datasheet). The summary now checks each plot where it is written, and that it is newer than the table that it is drawn from (mc_tt.dat for the Monte Carlo plot, ramp_tt.dat for the ramps).
