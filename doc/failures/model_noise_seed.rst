Model kT/C seed lost in a testbench
===================================

In a Verilator testbench of its own that drove column_model directly and set no parameter, every read of one level gave exactly the same Vod, so the model drew no kT/C noise. The seed was a module variable, but the draw took it through $dist_normal inside a function, and the only other write to it was in set_parameter. Verilator 5.046 does not count the seed argument of $dist_normal as a write, so where nothing else wrote the seed it made the seed a local of the function, set to 0 at every call. Both samples then drew the same value, which the CDS difference cancels. column_run and the logic bench load a parameter file, which writes the seed through set_parameter, so their draws were right and hid it. Each sampling process now copies the seed into a local, draws, and writes the local back to the module's seed. tests/model_noise.test reads one level twice in its own testbench (tests/cases/model_noise_tb.sv), which sets no parameter, and fails when the two reads are the same. It failed on the earlier model with both reads at 0.823299887 V. The model and logic benches gave the same figures after the change (gain_diff_pct 0.0115 at tt, 0 failures and 0 unknown outputs), and the logic bench printed the same gains, because its draws already came from a loaded seed.
