Design review
=============

The plan of the column was read against the specification before design work began, by readers who had no part in it and worked concrete cases through it. Each fault they could show is listed below with its fix and the test or run that shows it is gone. A second reading of the plan added the cases numbered 23 to 25. Where a covering run is not built yet, the row says so and signoff/pending lists it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Both ss corners at 3.0 V, full-scale read. With the output branch split about vocm at 3.3 V, the PMOS and NMOS cascodes keep 0.13 V at the ends of the swing and fall into triode, so DC gain collapses there while a bench at balance still passes.
     - blocking
     - Nodes A and B are split evenly between each rail and the output extreme on that side at 3.0 V (B = 0.5 V, A = vdd - 0.5 V), with vbpc referenced to vdd.
     - ota_ac reports the lowest DC gain over Vod = -1, 0 and +1 V at every corner. inl runs at both ss corners.
   * - 2
     - Any read with abs(Vod) above 0.47 V. Plain CMFB pairs at 165 mV overdrive steer fully at 233 mV, so the CM loop gain is zero over half the code range.
     - blocking
     - Differential-pair CMFB with rhigh source degeneration and a level shift where needed, linear over vocm +/- 0.6 V at 3.0 V.
     - ota_ac reports pm_cm_deg as the worst of Vod = -1, 0 and +1 V. The project bench cmfb_range sweeps Vod from -1.1 to +1.1 V.
   * - 3
     - Preset polarity. With the signal-side Cf preset to vlo, abs(Vod) = 2 dV + 1 and the OTA clips above dV = 0.16 V.
     - blocking
     - Cs_sig on inp with Cf_a from outn preset to vhi, Cs_rst on inn with Cf_b from outp preset to vlo.
     - trim_span and the demo read show Vod rising with dV from -Vpre for a dark pixel.
   * - 4
     - Alternating two-level trim at ss_3v0_m20c. The az kick on the vref taps leaves 1 to 7 % at the next read, a 0.16 to 0.57 % gain error that depends on the previous read.
     - serious
     - A clr clock at the start of az empties Cf through the az switches before pre, so the references deliver the same charge every read.
     - inl reads its levels in a shuffled order and prints the lag (dark after bright against dark after dark).
   * - 5
     - Same-edge phases. The level shifter falls slower than it rises, so shs was still on while the pixel reset moved the column, and the Cf plate switches briefly tied an output to vlo or vhi.
     - serious
     - A dead clock between every pair of phases that touch the column line or the Cf plates.
     - The sequencer test in tests/trim_search.test checks every phase edge of two back-to-back reads and a dead clock for each listed pair. The logic bench (logic_bench row) checks every phase edge and dead clock of back-to-back reads on the model, against its own timing table.
   * - 6
     - Nominal die at tt. An MSB-first search can end a whole step from the nearest code, and a die out of range returns code 0 or 15 silently.
     - serious
     - A last decision between c and c + 1 from both measured gains, and a trim_range flag.
     - The Tcl tests of the trim search at 30/70 and 70/30 of a step and at codes 0 and 15, and trim_typical.
   * - 7
     - gain_error at ss_3v0_85c. A second process or a reset can draw another die, and a restarted cosimulation starts at code 0.
     - serious
     - One seed and one netlist for the trim and the hold of a die, the code loaded through code_load.
     - The gain bench prints the held code and drawn mismatch values of both runs and fails if they differ.
   * - 8
     - Bright read after a dark read. The Cs column plate floats at the previous level and only the 8 uA sink pulls 4 pF down.
     - serious
     - clr discharges both Cs column plates to vss, and the follower pulls the plate up during shs.
     - inl in shuffled order with the lag figure.
   * - 9
     - trim_span_up at the ss corners with the extracted core. The cap_cmim perimeter term and the Cf wiring leave the up-span at +3.39 %.
     - serious
     - Cf0 and dC sized with the perimeter term and the wiring estimate, 0.5 % over each limit.
     - trim_span_up and trim_span_down at every corner. The run on the extracted core waits for the drawn core.
   * - 10
     - CI time. The gain row at about 14 reads a die, with the other benches, runs 30 to 45 minutes.
     - serious (estimate)
     - About 10 reads a die and a CPU table measured at tt.
     - The README records the CPU time of each bench and of the whole CI run. The last CI run took 19 min 28 s on 8 cores, within the 30 minute aim. The trim reads a die in one session (a primer, then a spacer, a dark and a bright read for each code), the gain reads run with a 2 ns time step, and every whole-column deck with the KLU solver. The CI run before those changes, with a run of its own for every code, took 39 min.
   * - 11
     - Settling at ss_3v0_85c. The slew current per side is I_tail/2, so a 1 V move took 130 ns against 100 ns.
     - minor
     - Tail raised to 30 uA and the folding sources to 45 uA.
     - settle at every corner.
   * - 12
     - Read noise. The budget missed the OTA noise factor in amp and the noise sampled when az opens.
     - minor
     - Budget corrected to about 245 uV.
     - The noise bench prints each term.
   * - 13
     - Bottom of the column swing. A sink on the OTA's bias leaves saturation near 0.99 V.
     - minor
     - col_sink has its own low-voltage cascode bias and holds down to 0.45 V.
     - inl and chain_inl at ss_3v0_m20c.
   * - 14
     - Wiring. cf_trim had no port for the preset reference or the OTA output, and the level shifter's pins were misnamed.
     - minor
     - Ports corrected.
     - The whole-column read.
   * - 23
     - The trim code is found on a ramping column. A photocurrent that flows while shs and shr sample leaves each Cs lagging the column by Ron x 2 pF, and the search trims out a 0.24 % error that vanishes with a real exposure.
     - serious
     - The benches stop the photocurrent before sel rises and keep it off until shr has opened, so both sampled levels are static.
     - The photocurrent schedule of the trim, gain, inl and chain_inl benches.
   * - 24
     - The settling bench had no place for the extracted core, which holds the bias generator and both Cf arrays.
     - serious
     - cds_stage is built around one cds_core instance, which takes iref and exports the column sink bias.
     - settle runs the stage with cds_core, whose extracted netlist it now simulates.
   * - 25
     - trim_range could not tell a column whose gain is too low at code 0 from one in range, and c + 1 wrapped at code 15.
     - serious
     - A step at c = 0 in which gain_high carries G(0) > 2.000 sets trim_range. At c = 15 trim_range is raised and the last decision is skipped.
     - The Tcl tests of the trim search (columns with G(0) = 2.002 and 1.960, and a die high at every code).

Changes after the review
------------------------

During design the auto-zero of the plan, with the OTA in unity gain, was replaced. Both Cs now sample against a buffered copy of vlo that is held while az is high, and the OTA outputs are shorted at vocm, because the OTA's common-mode noise and the kicks on the vocm tap, taken at two instants 880 ns apart, gave 1308 uV of read noise and a lag of 0.17 % of full scale. The notes on common-mode sampling and on the sampling reference in doc/failures give the runs.

Review of the sampling reference and the built column
-----------------------------------------------------

That change and the built column were then read by a reviewer who had no part in them, with the plan, the specification, the cells and the waveforms of four consecutive reads at tt, ss_3v0_85c and ff_3v6_m20c. The findings below carry the numbers of that review. The figures in the last column come from the CI run that the README names, with the core extracted from its layout and the rest of the column from its schematic, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Bright read at ss_3v0_m20c with the unstored offset. Nodes A and B were set by 3 uA through rhigh, so B sat at 0.69 V, and at Vod = +1.19 V the DC gain fell to 63.9 dB while ota_ac tried only -1, 0 and +1 V.
     - serious
     - vbnc, vbpc and vbnc_col come from replica diodes on triode devices of the same type (wide-swing bias). Both ota_ac benches sweep each corner's own range, -Vpre - 0.1 V to 2.1 V - Vpre, and print A and B.
     - ota_ac of signoff/column.toml (schematic) and of signoff/cds_core.toml (extracted core) at every corner. CI: lowest gain 71.4 dB on both, node A at least 0.46 V under vdd and node B at least 0.45 V at every corner.
   * - 16
     - Column offset. Eight dies at tt gave a dark-level Vod sigma of 25.7 mV with a 3.13 um / 0.5 um input pair.
     - serious
     - The input pair is 22.8 um / 2 um, 29 times the gate area at the same overdrive. The datasheet states the offset spread, that a dark read of each column removes it, and the range the ADC must cover.
     - The gain bench prints offset_mv for every die at every corner. CI: sigma 11.0 to 11.7 mV at each corner (8 dies), against 25.7 mV before. The model's Monte Carlo (make records) gives 8.9 mV over 1024 columns from the core's input offset alone.
   * - 17
     - Column line not settled at the sampling instants, 2.5 mV (tt) and 5.8 mV (ss_3v0_85c) on a dark read, while every bench read col there.
     - serious
     - A 24 uA column sink, 14 clocks of shs and 13 of shr (the hard reset takes three), and the settled levels taken just before the next event that moves the line. The reset row line turns the reset PMOS off slowly, so that the reset level does not leak at fast, hot corners.
     - The project rows column_settling (gain bench, every die and corner) and column_settling_ff_hot_low_supply (trim_span at ff, 3.0 V, 85 C), each at most 0.4 mV. CI: at most 0.237 mV (ss_3v0_85c), judged at every corner; 0.150 mV at the crossing.
   * - 18
     - Phase order at az opening. The clear-kick RC slowed the az driver, and pre opened 0.1 to 0.2 ns before az.
     - serious
     - pre opens one clock after az and amp one clock after pre. The compensation network has its own driver (az_comp).
     - The sequencer tests sequencer-az-order-1 and sequencer-dead-1 in tests/trim_search.test, and the logic bench (logic_bench row), which pass in CI.
   * - 19
     - First read after reset used as the dark read, biasing each gain high by 0.08 % (tt) to 0.25 % (ss_3v0_85c).
     - serious
     - The deck writer puts a primer read in front of every whole-column run and leaves it out of the samples.
     - Every whole-column bench (trim, gain, trim_span, inl, settle, power, chain_inl) through tcl/column.tcl, in CI.
   * - 20
     - CMFB tails near saturation at the output extremes of finding 15.
     - minor
     - The CMFB senses each output and vocm through a 0.2 V level shift, and its pairs and tails run at lower overdrive.
     - cmfb_range at every corner over the widened range, and the project row cmfb_tail_margin (at least 0.15 V). CI: 0.228 V at ss_3v0_85c.
   * - 21
     - inl read a column swing under 1.0 V (0.927 V at ss_3v0_85c), and settle stepped one way only.
     - minor
     - inl lights its brightest read for more than 1.0 V and fails below it. settle measures the dark step to -Vpre and the bright step to the top of the range and reports the slower.
     - inl prints swing_v and settle prints step_dark_v and step_bright_v at every corner. CI: swing at least 1.083 V, steps at least -1.00 V and +1.00 V, slowest 314 ns.
   * - 22
     - Trim step as built, 0.557 % rather than 0.48 %.
     - minor
     - Budget corrected. On the extracted core the step is about 6.0 fF (0.62 %), because the extraction adds plate-edge capacitance to each unit.
     - trim_span at every corner on the extracted core. CI: at least +3.97 % and -4.66 %.

Review of the drawn core and of a new user's first hour
-------------------------------------------------------

The column with its drawn core was then read by one reviewer, with the extracted netlist and the waveforms of whole reads at tt and ss_3v0_85c, and tried as a new user would from the README on a fresh clone. The same reading covered the plan of the drawn stage and of the column ramp ADC. Rows 28 and 31 to 36 belong to the drawn stage and the ADC, which are not built yet. The figures in the last column come from the CI run that the README names, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Held gain at a fixed code. Code 7 read -0.251 % at tt and moved only about 0.08 % over the corners, so trim_typical (0.255 %) and gain_error (0.311 %) were where the code landed, half a step from 2.000.
     - serious
     - The four Cf0 pieces a side are 12.60 um x 12.57 um (2.28 fF less a side), so code 7 sits on 2.000 at 3.3 V and 27 C on the column with the extracted core.
     - trim and gain at every corner, and the project row trim_residual (the production trim of every die of the gain bench). CI of commit 0c52cf8: trim_typical 0.027 % at code 7, every one of the 32 dies held at code 7, gain_error at most 0.116 % (ff_3v6_m20c; 0.068 % at tt), trim_residual at most 0.140 %. make curves before the clear-level change: code 7 at -0.028 % (tt) to -0.081 % (ff_3v6_m20c). The held code at the crossings is in doc/crossings.rst.
   * - 24
     - Read noise. 217 of the 302 uV at tt was the bias generator's noise reaching the column sink through vbn_col, which the bench had lumped with the rest.
     - serious
     - 30 kohm of rhigh and 5 pF of cap_cmim in the stage filter vbn_col, and an overload clamp in col_sink keeps the filtered gate from being kicked (doc/failures: sink bias filter, overload kick). The noise bench names every term by block, and runs at every corner through the project row read_noise_corners.
     - noise at every corner, and the power-up step of make characterise (first read after the primer 0.011 % FS from the fourth). CI: 255.7 uV at tt with the sink bias term at 147.1 uV (218.9 to 268.0 uV at the four corners); the inl lag at most 0.052 % FS (ff_3v6_m20c). make characterise on commit d4bef81: a dark read after an overloaded read lies 0.002 % FS off at tt and 0.072 % FS at ss_3v0_85c.
   * - 25
     - Common-mode loop of the extracted core: 49.5 deg at ss_3v0_m20c and 48.7 deg at ss, 3.6 V and -20 C, from the unbypassed level-shift nodes.
     - serious
     - A 202 fF cap_cmim across each CMFB level shifter, and the lsr spine moved away from lsn (8.48 fF to 0.24 fF). The project row pm_common_mode_ss_3v6_m20c holds the crossing on the extracted core.
     - ota_ac of signoff/cds_core.toml at every corner and at the crossing. CI: 65.3 deg (ss_3v0_m20c) to 67.7 deg at the corners and 64.6 deg at the crossing, on the extracted core; 66.5 deg on the schematic.
   * - 26
     - Column settling. The bright read's reset level still rose 0.5 mV after the instant that the benches called settled at ss_3v0_85c, so the true sampled-settled difference was about 0.52 mV against the 0.24 mV printed.
     - moderate
     - clr takes the Cs column plates to vsample, which draws no net charge from the reference, so the clear-kick compensation and its driver are gone. The light of the next read starts at clock 39 and the settled reset level is taken before it, 17 clocks after shr closed. The benches read the line's time constant from its tails and fail below five time constants.
     - The project row column_settling (gain bench, every die and corner), which prints line_tau_ns and settled_taus. CI: at most 0.186 mV (ss_3v0_85c), with the line's time constant at 68 to 84 ns and the settled levels 7.6 to 12.6 time constants after their switches; 0.168 mV at the crossing of ff, 3.0 V and 85 C.
   * - 27
     - Photodiode above vdd after reset (12.9 mV at tt), drooping about 1 mV/us, so the dark level grows with integration time and temperature.
     - moderate
     - The reset PMOS is 0.45 um wide (0.3 um left a bright photodiode short of a full reset). The dark level is stated against integration time. The run found a larger effect: a deselected row lifts the photodiode about 0.2 V above vdd (doc/failures: photodiode of a deselected row).
     - The dark step of make characterise at tt and ss_3v0_85c: the photodiode sits 8.95 mV above vdd after reset at tt, and the dark Vod + Vpre is 1.1 mV after 1.88 us and 136 mV after 18.8 us with the row deselected (5.1 and 214 mV at ss_3v0_85c).
   * - 28
     - Extracted asymmetry of outp and outn, vocm near outp, trim units off the array's centre.
     - minor
     - Not built yet: it belongs to the drawn stage, with the capacitor array.
     - Not run.
   * - 29
     - Five floating conductors in the extracted core.
     - minor
     - They are the bodies of the five rhigh resistors, which Magic extracts as nodes of their own, and cannot be tied without shorting the resistors. The kit's rhigh model already puts that capacitance at the resistor's ends (an ngspice AC run gave 5.97 fF for the 61.67 um resistor and 2.44 fF for the 24.61 um one).
     - LVS of signoff/cds_core.toml, which matches.
   * - 30
     - A new user's first hour: make demo stopped without gnuplot and read the schematic core at code 8, make records ended with an error, the model's kT/C noise vanished in a testbench of one's own, and Icarus could not compile the model.
     - serious
     - ./setup.sh installs and checks what the targets use, and .ci/run calls it. The demo trims on the extracted core and reads at the code found. records checks each plot where it is written. The model keeps its seed as module state and compiles in Icarus. Plots run gnuplot without an empty HOME, where gnuplot 6.0.2 crashes.
     - tests/model_noise.test under Verilator and Icarus, in CI. A fresh clone with an empty HOME ran ./setup.sh, make demo and make records (exit 0); the README gives each target's time.
   * - 31 to 36
     - Cs of eight 12.6 um units, the shared ramp, its span, the comparator noise, the CPU of a conversion and the latch's overload code.
     - blocking to minor
     - Not built yet: they belong to the drawn stage and the column ramp ADC.
     - Not run.
   * - 37
     - Deck times written with four significant figures in ns, so from 10 us on every edge was rounded to 10 ns.
     - minor
     - tcl/column.tcl writes every time in ns to 1 fs.
     - The known-answer tests ns-1 and light-pwl-1 (a light pulse at 12.06 us) in tests/column.test, in CI.
