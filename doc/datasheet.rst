okacolumn datasheet
===================

okacolumn is one column of an image-sensor readout on IHP SG13G2. A 3T pixel drives a cascoded column sink, and a switched-capacitor correlated-double-sampling stage of gain 2 samples the signal level and then the reset level onto the two sides of a fully differential folded-cascode OTA. A 4-bit feedback-capacitor trim, found once in production at 3.3 V and 27 C, holds the gain within 0.5 % of 2.000 over 3.0 to 3.6 V and -20 to 85 C, at a 2 V differential full scale. The analog blocks run on vdd with sg13_hv devices and cap_cmim capacitors. The read sequencer, the trim search and the trim register (column_ctrl) are synthesisable SystemVerilog on the 1.2 V core supply and reach the switches through the kit's sg13g2_LevelUp cells.

In the amplify phase the two column plates are shorted together and the charge difference moves onto the feedback capacitors, so that Vod = outp - outn = G (Vrst - Vsig) - Vpre, with G = Cs / Cf(code) near 2.000 and Vpre = vhi - vlo (1.0 V at 3.3 V, in proportion to vdd). A dark pixel gives Vod near -Vpre, and a 1.0 V column swing gives about +1 V.

.. code-block:: text

    light -> photodiode (pd)                                      outp, outn (0.5 pF each, ADC)
               |                                                          ^
            pixel_3t --col--+-- shs --||-- Cs_sig 2 pF --inp--+  ota    |
      rst_pix_b, sel        |                                 |  cmfb   +--> Vod = 2 (Vrst - Vsig) - Vpre
                            +-- shr --||-- Cs_rst 2 pF --inn--+         |
                       col_sink (24 uA)      clr, amp          cf_trim x2 (Cf0 + code x dC)
                                                             az: inp, inn on ref_buffer, outp-outn shorted
    iref 10 uA -> bias_gen -> ota, cmfb, col_sink             vref: vocm, vhi, vlo (preset)
    clk, rst_n, start, code_load, code_in -> column_ctrl (1.2 V) -> phase_driver (LevelUp) -> switches, code

The OTA, its CMFB, the bias generator and both Cf arrays form the drawn core (cds_core). Every whole-column figure below is simulated with the netlist extracted from its layout, and with the pixel, the column sink, the switches, the references, the reference buffer and the drivers from their schematics with estimated plate and wiring capacitance. Each figure names the run that made it and whether it comes from the model, the schematic or the extracted core.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Analog supply vdd
     - 3.0 to 3.6 V
   * - Logic supply vddd
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - Clock
     - 25 MHz, 1.2 V levels
   * - Reference current iref
     - 10 uA into the pin
   * - Column line
     - 0.45 to 2.1 V
   * - Loads
     - 2 pF on the column line for the array, 0.5 pF on each output

Ports of the column
-------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - pd
     - analog
     - photodiode node of the pixel
   * - clk, rst_n, start
     - input, 1.2 V
     - clock, asynchronous active-low reset, start of back-to-back reads
   * - code_load, code_in0 to code_in3
     - input, 1.2 V
     - loads the trim register at a clock edge, as fuses would
   * - iref
     - input
     - 10 uA reference current
   * - col
     - analog
     - column line
   * - outp, outn
     - output
     - differential output for the ADC
   * - vdd, vddd, vss
     - supply
     - 3.3 V analog, 1.2 V logic, ground

column_ctrl holds the read sequencer (column_seq), the trim search (trim_search) and the trim register. Its pins that the column does not bring out are for the production tester.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - trim_start
     - input
     - starts a search and presents code 8
   * - trim_step
     - input
     - takes gain_high for the code presented and presents the next one
   * - gain_high
     - input
     - G > 2.000 for a test step, G(c) + G(c + 1) > 4.000 for the last step
   * - code[3:0]
     - output
     - held trim code, to the Cf switches through the level shifters
   * - busy
     - output
     - a read is in progress
   * - trim_done, trim_range
     - output
     - the search has ended; 2.000 lies outside G(15) to G(0)

In the transistor benches the search runs in a stepper compiled from the same trim_search source, so these pins are tied low in the column.

Read timing
-----------

A read takes 52 clocks of 40 ns. Each phase rises at the first clock and falls at the end of the last clock of its range, about 2.1 ns after the clock edge through the level shifter. A dead clock separates every pair of phases that touch the column line or the Cf plates, and az opens one clock before pre, so that the summing nodes are released before the Cf far plates.

.. list-table::
   :header-rows: 1

   * - Phase
     - Clocks
     - Action
   * - sel
     - 0 to 50
     - row selected
   * - clr
     - 0
     - Cs column plates to vsample, so each Cs is emptied with both plates on the sampling reference, and Cf emptied through the az switches
   * - az
     - 0 to 35
     - summing nodes on the sampling reference (ref_buffer), outputs shorted
   * - pre
     - 2 to 36
     - Cf_a far plate on vhi, Cf_b on vlo
   * - shs
     - 2 to 15
     - Cs_sig samples the signal level
   * - rst_pix
     - 18 to 20
     - pixel hard reset to vdd
   * - shr
     - 22 to 34
     - Cs_rst samples the reset level
   * - amp
     - 38 to 50
     - column plates shorted, Cf across the OTA; Vod is valid 500 ns after amp rises

The column sink carries 24 uA, so that the pixel follower settles the column line within the shs and shr windows. clr leaves both Cs column plates on vsample, which lies 0.05 V (tt) to 0.3 V (ss_3v0_85c) above the reset level of the column, so closing shs or shr moves the line only a little, and the clear draws no net charge from the sampling reference. The column line then settles with a time constant of about 80 to 115 ns. The benches take the settled signal level at clock 18 (just before the pixel reset, 16 clocks after shs closed) and the settled reset level at clock 39 (just before the light of the next read, 17 clocks after shr closed), read the line's time constant from its tails, and fail when either instant lies fewer than five time constants after its switch closed. The sampled difference Vrst - Vsig must lie within 0.4 mV of the difference of the settled levels (the gain bench prints it as settle_diff_mv, and line_tau_ns and settled_taus beside it). The first read after reset starts from a discharged column line, so discard it, as every bench here does.

Results
-------

The figures below come from one CI run, `.ci/run` on a fresh clone of commit 0c52cf8 with an empty HOME, in which `signoff run` ended SIGNOFF PASS on signoff/column.toml and on signoff/cds_core.toml. The limits are the specification's. "Extracted core" means the whole column with cds_core from its extracted layout and the other blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 22 26

   * - Row
     - Limit
     - Result
     - Circuit
     - Bench, worst corner
   * - trim_typical (production trim at tt)
     - at most 0.5 %
     - 0.027 % at code 7
     - column with extracted core
     - trim, tt
   * - gain_error (held code, 8 dies a corner)
     - at most 0.5 %
     - 0.116 %
     - column with extracted core
     - gain, ff_3v6_m20c die 1 (tt 0.068, ss_3v0_m20c 0.044, ss_3v0_85c 0.068)
   * - trim_span_up
     - at least 3 %
     - 4.23 %
     - column with extracted core
     - trim_span, ss_3v0_85c
   * - trim_span_down
     - at least 3 %
     - 4.45 %
     - column with extracted core
     - trim_span, ss_3v0_m20c
   * - inl
     - at most 0.1 % FS
     - 0.029 % FS
     - column with extracted core
     - inl, tt; column swing at least 1.085 V (ss_3v0_85c)
   * - settling (0.1 %)
     - at most 500 ns
     - 321 ns
     - column with extracted core
     - settle, ss_3v0_85c, bright step +1.08 V (dark step -0.95 V in 202 ns)
   * - ota_dc_gain
     - at least 60 dB
     - 71.4 dB, extracted 71.4 dB
     - schematic OTA; extracted core
     - ota_ac, ss_3v0_85c in both
   * - pm_differential
     - at least 60 deg
     - 87.8 deg, extracted 86.4 deg
     - schematic OTA; extracted core
     - ota_ac, ff_3v6_m20c; extracted ss_3v0_m20c
   * - pm_common_mode
     - at least 45 deg
     - 66.5 deg, extracted 65.3 deg
     - schematic OTA; extracted core
     - ota_ac, ss_3v0_m20c in both (extracted tt 66.7, ss_3v0_85c 67.7, ff_3v6_m20c 66.7)
   * - read_noise (estimate)
     - at most 400 uV rms
     - 255.7 uV rms
     - column with extracted core
     - noise, tt
   * - read_noise_stretch
     - at most 300 uV rms
     - 255.7 uV rms
     - column with extracted core
     - noise, tt
   * - power
     - at most 1.0 mW
     - 0.825 mW
     - column with extracted core
     - power, tt
   * - chain_inl_stretch
     - at most 1 % FS
     - 0.128 % FS
     - column with extracted core
     - chain_inl, ff_3v6_m20c
   * - model_agreement
     - at most 0.1 %
     - 0.012 %
     - model against the column with extracted core
     - model, tt (ss_3v0_m20c 0.009, ss_3v0_85c 0.007, ff_3v6_m20c 0.010)
   * - logic_bench
     - 0 failures
     - 0
     - column_ctrl RTL with the model, Verilator
     - logic
   * - logic_reset
     - 0 unknown outputs
     - 0
     - column_ctrl RTL, Icarus
     - logic
   * - setup_slack_slow
     - at least 0 ns
     - 30.08 ns
     - routed column_ctrl
     - flow, slow Liberty, 5 % derate
   * - hold_slack_slow
     - at least 0 ns
     - 0.283 ns
     - routed column_ctrl
     - flow, slow Liberty, 5 % derate
   * - setup_slack_fast
     - at least 0 ns
     - 31.21 ns
     - routed column_ctrl
     - flow, fast Liberty, 5 % derate
   * - hold_slack_fast
     - at least 0 ns
     - 0.117 ns
     - routed column_ctrl
     - flow, fast Liberty, 5 % derate
   * - route_violations
     - 0
     - 0
     - routed column_ctrl
     - flow
   * - trim_residual (project row)
     - at most 0.5 %
     - 0.140 %
     - column with extracted core
     - gain, production trim of every die, ff_3v6_m20c die 1 (tt 0.068, ss_3v0_m20c 0.055, ss_3v0_85c 0.055)
   * - read_noise_corners (project row)
     - at most 400 uV rms
     - 268.0 uV rms
     - column with extracted core
     - noise, ss_3v0_85c (ss_3v0_m20c 218.9, ff_3v6_m20c 247.9)
   * - pm_common_mode_ss_3v6_m20c (project row)
     - at least 45 deg
     - 64.6 deg
     - extracted core
     - ota_ac of signoff/cds_core.toml, ss at 3.6 V and -20 C
   * - cmfb_tail_margin (project row)
     - at least 0.15 V
     - 0.228 V
     - schematic CMFB
     - cmfb_range, ss_3v0_85c
   * - column_settling (project row)
     - at most 0.4 mV
     - 0.186 mV
     - column with extracted core
     - gain, ss_3v0_85c die 6, 32 dies (tt 0.042, ss_3v0_m20c 0.084, ff_3v6_m20c 0.078)
   * - column_settling_ff_hot_low_supply (project row)
     - at most 0.4 mV
     - 0.168 mV
     - column with extracted core
     - trim_span, ff at 3.0 V and 85 C


Trim
----

Cf = Cf0 + code x dC with Cf0 = 0.958 pF (four equal pieces of 12.60 um x 12.57 um a side) and dC = 5.6 fF drawn, each unit a separate cap_cmim instance. Code 0 gives the highest gain. Cf0 is sized so that code 7 sits on a gain of 2.000 at 3.3 V and 27 C on the column with the extracted core. On commit 843ff89 the trim bench at tt found code 7 with the gain 0.028 % below 2.000, where the earlier 12.60 um squares gave 0.255 % below. The extraction adds plate-edge and wiring capacitance, so in the CI run of commit 0c52cf8 the model bench read Cf0 = 0.960 pF and the units of codes 1, 2, 4 and 8 as 5.82, 12.04, 23.37 and 46.85 fF at tt, and one code moves the gain by about 0.57 %. In that run the production trim found code 7 on every die of the gain bench at every corner.

The production procedure (tcl/production.tcl) runs once per die at 3.3 V and 27 C, in one run of the whole column. It starts with a primer read, then reads the first code that the search asks for, a dark read and a bright read. Each later code is loaded through code_load on the clock edge that starts a spacer read, which no figure uses, and is then read dark and bright. On an ss die the first read after a code load lies about 0.2 mV off at the output, and a dark read right after a bright one carries the column's lag; without the spacer the gain read about 0.02 % low, and with it the same code read the same gain twice in a row and within 0.002 % of a run of its own. The benches simulate these reads with a 2 ns time step, which moved the gain by at most 0.006 % against 1 ns on three dies and conditions; the inl, settle, power and chain_inl benches keep 1 ns, because 2 ns halved the lag that inl reads. Each read takes the column line where it has settled (two clocks after shs opens for the signal level, four clocks after shr opens for the reset level, just before the next event that moves it) and Vod 500 ns after amp rises, and the gain comes from the dark and the bright read of the code. The search makes four MSB-first decisions on G > 2.000, then picks c + 1 over c when G(c) + G(c + 1) > 4.000, so the residual is at most half a step. trim_range is raised when 2.000 lies outside G(15) to G(0). Load the found code through code_load, as fuses would. The same procedure runs against the model when its target is the model (`target model` and a parameter file in its context).

.. image:: gain_vs_code.png

The curves come from benches/curves.tcl (`make curves` with CURVES_JOBS=4) on commit 0c52cf8, after the CI run: every code at each corner, read in one session a corner (a primer, then a spacer, a dark and a bright read a code) on a die without mismatch, with the extracted core. The gain at code 0 lies 4.23 % (ss_3v0_85c) to 4.27 % (tt) above 2.000 and the gain at code 15 4.45 % (ss_3v0_m20c) to 4.58 % (ff_3v6_m20c) below it. Code 7 reads -0.027 % at tt, -0.004 % at ss_3v0_m20c, -0.026 % at ss_3v0_85c and -0.076 % at ff_3v6_m20c, and one code near it moves the gain by 0.56 to 0.59 %.

At a fixed code the gain moves little, so the held-gain error of a die is mostly where its code lands in its step, plus its capacitor mismatch. On commit 13bd787 the gain bench with ``--samples 0`` trimmed the nominal die to code 7 at every corner and held it at -0.028 % (tt), -0.003 % (ss_3v0_m20c), -0.039 % (ss_3v0_85c) and -0.080 % (ff_3v6_m20c). With ``--samples 4`` at tt and ff_3v6_m20c, every mismatch die also trimmed to code 7, and the largest held error was 0.064 % at tt and 0.114 % at ff_3v6_m20c. At 3.3 V and 27 C it trimmed the fast process to code 7 at -0.105 % and the slow process to code 7 at +0.020 %, and at the crossings it held code 7 at -0.126 % (ff, 3.0 V and 85 C) and +0.049 % (ss, 3.6 V and -20 C), as doc/crossings.rst records. The process thus moves the gain at code 7 by about 0.13 %, and the supply and the temperature by up to 0.08 % (ss from 3.6 V and -20 C to 3.0 V and 85 C). To move the gain at code 7, change Cf0. Each fF added to the Cf0 of a side lowers the gain by 0.100 %, which is the change that the trim bench at tt measured between the 12.60 um squares and the 12.57 um pieces (-2.28 fF, +0.227 %). A 10 nm change of the pieces' length moves Cf0 by 0.76 fF, about 0.076 % of gain. A change of dC moves the gain at code 7 by seven times as much per fF (0.70 %) and changes the step as well.

Linearity and dynamic range
---------------------------

.. image:: vod_vs_column.png

The inl bench reads six levels in a shuffled order after the primer, at code 8, and fits the line through the end points. In the CI run its largest INL was 0.029 % of full scale (tt), over a column swing of at least 1.085 V at every corner. The plot is made by `tclsh tcl/datasheet_plots.tcl` from that run.

The input full scale is 1.0 V of column swing (2 V at the output) and the read noise estimate is 255.7 uV rms at tt in the CI run, so the dynamic range is 71.9 dB. `make records` runs 256-level ramps on the model at each corner, at the trimmed code, over a column swing of 1.0 V. Their INL is below 0.0001 % of full scale, because the model's OTA gain does not depend on the output level. The model's ramps therefore show the settling and the output range only, and the transistor figure above is the column's INL.

Settling
--------

.. image:: settle_step.png

After the primer, the settle bench steps Vod from the shorted outputs at the start of amp to about -Vpre on a dark read and to the top of the range on the brightest read, and measures each from the start of amp to 0.1 % of its step. In the CI run the slower of the two settled in 321 ns (ss_3v0_85c, bright step of +1.08 V; the dark step of -0.95 V took 202 ns there). The plot shows the bright read at each corner.

Read noise
----------

.. image:: noise_terms.png

ngspice has no periodic noise analysis and its devices are silent in transient, so the read noise is an estimate from .noise in each switch state plus the sampled kT/C, referred to the column line. The noise bench runs .noise in the signal sample state (weighted by the double-sampling high-pass and counted once for each Cs), as az and pre open (the Cf sample) and in amp, from 1 kHz to 10 GHz. It prints each term below and their root sum of squares as read_noise_uv. The specification's 400 uV row and the 300 uV stretch row are judged at tt, and the project row read_noise_corners holds the estimate to 400 uV at every corner, so that the bench runs and prints at each of them.

The drawn core is flat in the extracted netlist, so its devices keep no names. The bench names every device outside the core and gives the core's share of each state as what is left of that state's total. In the signal sample state the az switches hold the summing node on the buffer, and the core's share is the noise of its bias generator that reaches the column sink through vbn_col and vbnc_col (with the 100 Mohm source of the reference current).

.. list-table:: Read noise terms in uV rms at the column line (noise bench in the CI run of commit 0c52cf8, extracted core)
   :header-rows: 1

   * - Term
     - Block and state
     - tt
     - ss_3v0_m20c
     - ss_3v0_85c
     - ff_3v6_m20c
   * - noise_ktc_signal_uv
     - kT/Cs of the signal sample
     - 45.5
     - 39.9
     - 47.4
     - 44.1
   * - noise_ktc_reset_uv
     - kT/Cs of the reset sample
     - 45.5
     - 39.9
     - 47.4
     - 44.1
   * - noise_ktc_cf_uv
     - az switches on Cf as az opens
     - 19.5
     - 18.4
     - 21.4
     - 18.3
   * - noise_pixel_follower_uv
     - pixel follower, row select, pixel reset and the array's capacitor, both samples
     - 59.2
     - 51.4
     - 64.2
     - 57.0
   * - noise_sink_devices_uv
     - column sink transistors, both samples
     - 68.7
     - 57.1
     - 69.8
     - 67.6
   * - noise_sink_bias_uv
     - bias generator through the filtered vbn_col and vbnc_col, with the filter, both samples
     - 147.1
     - 115.3
     - 148.2
     - 147.4
   * - noise_ref_buffer_uv
     - reference buffer and held vlo, both samples and Cf
     - 34.3
     - 31.8
     - 36.0
     - 32.3
   * - noise_vref_uv
     - vref taps, both samples and Cf
     - 31.7
     - 27.8
     - 32.3
     - 31.2
   * - noise_switches_other_uv
     - every other switch and plate outside the core, both samples and Cf
     - 2.4
     - 2.4
     - 2.6
     - 2.3
   * - noise_core_cf_uv
     - OTA, CMFB, bias and pre switches of the core as az opens
     - 27.0
     - 22.9
     - 28.3
     - 25.9
   * - noise_ota_amp_uv
     - OTA, CMFB, bias and Cf switches of the core in amp
     - 165.9
     - 149.9
     - 179.3
     - 156.6
   * - noise_amp_network_uv
     - amp switch, Cs plates and ADC load in amp
     - 23.6
     - 20.6
     - 24.7
     - 22.2
   * - read_noise_uv
     - total
     - 255.7
     - 218.9
     - 268.0
     - 247.9

The sampling switches themselves give 44.0 uV for both samples in .noise at tt, which the kT/Cs terms stand for. The photodiode's shot noise (42.3 uV at tt) is signal noise and is left out. The largest terms are the OTA in amp and the sink bias. The stage filters the sink bias with 30 kohm of rhigh and 5 pF of cap_cmim between the core's vbn_col pin and the sink, which takes the sink bias term from 217 to 147 uV at tt and the estimate from 302.8 to 255.7 uV, within the 300 uV stretch figure. Larger resistors filtered more but carried the kick of the sink's gate charge into the next read (doc/failures: the sink bias filter and the inl lag), and an overloaded read let the column line fall to 0 V and kick the filtered gate, so col_sink clamps the line near 0.3 V in an overload (doc/failures: overload and the filtered sink bias). The kit's rhigh makes noise in .noise: a 1.30 Mohm rhigh gave 4kTR at 1 Hz at tt. The model's own kT/C draw over 1024 dark reads gave 65.8 uV rms against 64.4 uV from the bench for both samples (`make records` on commit 0c52cf8).

Offset and gain spread
----------------------

The OTA offset is not stored, so Vod carries a fixed offset of about (1 + Cs/Cf) times the OTA input offset. It is the same in every read of a die and leaves the gain alone. In the CI run of commit 0c52cf8 the dark-level Vod + Vpre of the 32 mismatch dies of the gain bench (8 a corner) had a sigma of 13.4 to 13.8 mV at each corner and ranged from -16.5 to +30.0 mV in all. The stage's new devices changed the instance order, so these are other draws than those of the last landed run (sigma 11.0 to 11.7 mV); with 8 dies a corner the sigma itself is known only to about a quarter. Remove it with a dark read of each column (optical-black rows) after the ADC, and give the ADC the output range plus about +/-60 mV.

.. image:: mc_gain.png

`make records` trims 1024 model columns at each corner. Each column draws the kit's cap_cmim mismatch (1 % over the square root of the area in um2) for both Cs, the four Cf0 pieces and every code unit of both sides, and an OTA offset from the sigma of 32 seeds of the extracted core at tt (3.00 mV). Each is trimmed at 3.3 V and 27 C with the compiled search on reads with kT/C noise and held at the corner. The figures come from `make records` on commit 0c52cf8, after the CI run.

.. list-table::
   :header-rows: 1

   * - Figure (model, make records)
     - tt
     - ss_3v0_m20c
     - ss_3v0_85c
     - ff_3v6_m20c
   * - gain error at the nominal code, mean / sigma
     - -0.016 / 0.034 %
     - +0.032 / 0.032 %
     - +0.032 / 0.032 %
     - -0.086 / 0.036 %
   * - held after trim, mean / sigma
     - -0.016 / 0.034 %
     - +0.003 / 0.032 %
     - -0.021 / 0.032 %
     - -0.065 / 0.036 %
   * - held after trim, worst
     - -0.127 %
     - +0.110 %
     - -0.126 %
     - -0.184 %
   * - columns with trim_range
     - 0
     - 0
     - 0
     - 0
   * - output offset sigma, worst
     - 8.87, -29.3 mV
     - 8.88, -29.3 mV
     - 8.88, -29.3 mV
     - 8.87, -29.3 mV

The capacitor mismatch alone spreads the gain by about 0.035 %. With code 7 centred on 2.000 every one of the 1024 columns trims to code 7 at every corner, so the held spread is the capacitor mismatch itself, and every column stays within 0.19 % of 2.000. The model's offset holds only the core's input offset, so its 8.9 mV sigma is below the gain bench's, whose dies also carry the mismatch of the switches and the reference buffer.

Power
-----

The power bench averages both supplies over a lit read that follows the primer and a dark read, at tt and 3.3 V, with the extracted core. It splits the analog supply by block from the currents of the column sink, the vref divider and the reference buffer's sources. The core and the drivers take what is left, because the drawn core is flat in the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Block (power bench, CI run of commit 0c52cf8, tt)
     - Power
   * - pixel and column sink
     - 78.6 uW
   * - vref divider
     - 46.6 uW
   * - ref_buffer
     - 112.5 uW
   * - cds_core (ota, cmfb, bias_gen with iref) and the drivers' vdd
     - 586.7 uW
   * - level shifters on vddd
     - 0.1 uW
   * - column, the power row's figure
     - 0.825 mW

The specification states the power at tt. At the other corners the same bench gave 0.687 mW (ss_3v0_m20c), 0.713 mW (ss_3v0_85c) and 0.973 mW (ff_3v6_m20c, the worst, with vdd at 3.6 V), in `make characterise` on commit d4bef81. The clear-kick compensation's driver is gone, which saved about 25 uW at tt against the last landed run.

The power row's figure leaves out column_ctrl's own logic power, because in the benches column_ctrl runs as compiled RTL under cosimulation and draws no current. The OpenROAD flow gives 73.9 uW for column_ctrl at 1.2 V and 25 MHz (typical Liberty, inputs switching once in ten clocks), so a column with its own column_ctrl takes 0.898 mW, still under the specification's 1.0 mW. A sequencer shared by the columns of an array divides that part by their number.

Integration
-----------

The figures in this section come from `make characterise` on commit d4bef81 (benches/characterise.tcl, whole-column runs with the extracted core and the rest of the column from its schematics, one die without mismatch), unless a paragraph names the CI run.

Output range
~~~~~~~~~~~~

The outputs settle around the output common mode that the CMFB takes from vocm (vdd / 2). The inl bench prints, at every corner, the range of Vod, of each output and of the output common mode over its six levels, from a dark read to a column swing of at least 1.0 V. Give the ADC this range plus the column offset spread (about +/-60 mV, see Offset and gain spread).

.. list-table:: Output range over the inl bench's levels (CI run of commit 0c52cf8)
   :header-rows: 1

   * - Corner
     - Vod
     - outp and outn
     - Output common mode
   * - tt
     - -0.998 to +1.327 V
     - 1.000 to 2.327 V
     - 1.663 to 1.668 V
   * - ss_3v0_m20c
     - -0.908 to +1.359 V
     - 0.824 to 2.183 V
     - 1.503 to 1.509 V
   * - ss_3v0_85c
     - -0.904 to +1.253 V
     - 0.877 to 2.130 V
     - 1.504 to 1.510 V
   * - ff_3v6_m20c
     - -1.091 to +1.389 V
     - 1.129 to 2.517 V
     - 1.823 to 1.826 V

Reference current
~~~~~~~~~~~~~~~~~

iref sinks into a diode-connected NMOS, so the pin sits at one gate-source voltage above vss, and the source that feeds it must keep its current down to that level. A 10 % change of iref moves the gain by a few ppm, because the gain is a ratio of capacitors, and moves the settling and the power about as much as the bias currents.

.. list-table::
   :header-rows: 1

   * - iref (tt, 3.3 V)
     - Pin voltage
     - Gain at code 8
     - Settling (0.1 %)
     - Power
   * - 9 uA
     - 0.725 V
     - 1.988009
     - 295 ns
     - 0.760 mW
   * - 10 uA
     - 0.735 V
     - 1.988010
     - 275 ns
     - 0.825 mW
   * - 11 uA
     - 0.745 V
     - 1.988045
     - 258 ns
     - 0.889 mW

Power-up and reset
~~~~~~~~~~~~~~~~~~

Hold rst_n low until vdd, vddd and iref have settled. In the power-up step vdd and iref ramp from zero over 1 us and rst_n rises at 2.01 us. The photodiode starts at 0 V, so the first read after reset (the primer) is an overloaded read, and every read that follows it is settled: the first read after the primer lies 0.011 % of full scale from the fourth. The sink bias filter in the stage (30 kohm and 5 pF) settles in well under a read. Discard the primer, as every bench here does.

After rst_n the trim register holds code 0, the highest gain (about 4.2 % above 2.000). Load the fused code through code_load and code_in before the first read that counts. code_load takes priority over the trim search. The held code is column_ctrl's code[3:0] output, which a tester can read back on column_ctrl's pins; the column netlist does not bring it out.

Clock and start
~~~~~~~~~~~~~~~

Every figure here was simulated with a 25 MHz clock, and every phase is a whole number of clocks, so the timing of the read scales with the clock period. A slower clock lengthens every window, which the settling allows, and lengthens the integration, whose dark level is given below. A faster clock was not simulated.

start is level-sensitive. column_seq samples it at the last clock of a read (clock 51) and, while idle, at every clock. Held high, it gives back-to-back reads of 52 clocks. Taken low, it lets the current read finish and leaves the column idle, with sel low, until start is high again at a clock edge. busy is high while a read is in progress.

Supply sensitivity
~~~~~~~~~~~~~~~~~~

The hard reset follows vdd. A 20 mV step of vdd while the pixel is in reset (clock 19) moved the Vod of that read by 26.4 mV (1.32 times the step), because its signal level was sampled before the step and its reset level after it. The reads after the step moved by -6.1 mV (-0.31 times the step), because Vpre follows vdd. Keep vdd quiet between shs and the end of shr.

Lag and overload
~~~~~~~~~~~~~~~~

A dark read was taken after a full-scale read (the inl bench's brightest light, at least 1.0 V of column swing at every corner) and after an overloaded read (twice that light), against a dark read after a dark read. In an overload the pixel follower turns off, and a clamp in col_sink holds the column line near 0.3 V, so that the column sink stays saturated.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lag after full scale
     - Lag after overload
     - Column line in overload
   * - tt
     - 0.008 % FS
     - 0.002 % FS
     - 0.306 V
   * - ss_3v0_85c
     - 0.054 % FS
     - 0.072 % FS
     - 0.211 V

Dark level and integration time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reset PMOS leaves the photodiode about 9 mV above vdd (8.95 mV at tt, 8.77 mV at ss_3v0_85c), and the photodiode's junction to the PMOS n-well drains it slowly. When the row is deselected (sel low), the follower's source rises and its gate capacitance lifts the photodiode about 0.2 V above vdd, where the junction leaks much faster. The dark level therefore grows with the time that the row spends deselected and with temperature. The step reads back to back (1.88 us of integration, sel low for one clock) and then after a pause with start low (18.8 us).

.. list-table::
   :header-rows: 1

   * - Corner
     - Integration
     - Dark Vrst - Vsig
     - Dark Vod + Vpre
   * - tt
     - 1.88 us
     - 1.28 mV
     - 1.1 mV
   * - tt
     - 18.8 us, row deselected
     - 68.7 mV
     - 136 mV
   * - ss_3v0_85c
     - 1.88 us
     - 2.98 mV
     - 5.1 mV
   * - ss_3v0_85c
     - 18.8 us, row deselected
     - 107.5 mV
     - 214 mV

Remove the dark level with a dark read taken after the same integration (optical-black rows read in the same row timing). A pixel reset level some 0.3 V under vdd would keep the junction off, and belongs to the array's design.

Area
~~~~

The drawn core is 152.46 um x 162.47 um (24694 um2, the drawn box that signoff reports as cds_core.area_um2). The rest of the stage is not drawn yet. Its capacitors alone take about 9900 um2: Cs_sig and Cs_rst (1329 um2 each), the reference buffer's 5 pF (3306 um2), the sink bias filter's 5 pF (3306 um2) and the hold's 1 pF (664 um2).

Column model
------------

model/column_model.sv is a real-number SystemVerilog model of one column, run in Verilator (`make model` builds build/model/column_run, which drives the synthesised column_ctrl and the model). The column line is a_sf Vpd - v_sf, and the photodiode sits at vpd_reset from the pixel reset to the reset sample. Each sample takes a_sh times the column line, plus kT/C noise of Cs from a seeded generator. In amp, Vod slews from -Vpre and settles with one pole towards G(code) (Vrst - Vsig) / (1 + 1 / (A0 beta)) - Vpre + (1 + Cs/Cf) Vos, clipped to vod_min and vod_max, where G(code) = Cs / Cf(code), Cf(code) = Cf0 plus dc1, dc2, dc4 and dc8 for the bits that are set, and beta = Cf / (Cf + Cs + Cp).

The model is one module, column_model, and compiles in Verilator 5 and in Icarus Verilog 13 (`iverilog -g2012`), with a timescale of 1 ns / 1 ps. You drive the phases as column_ctrl does, or from a testbench of your own, and set the photodiode drop before the signal sample. tests/model_noise.test builds a small testbench (tests/cases/model_noise_tb.sv) that reads one level twice in each simulator and fails when the two reads are the same.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - sel, rst_pix, clr, az, pre, shs, shr, amp
     - input logic
     - phases of the read, active high, as column_ctrl drives them
   * - code
     - input logic [3:0]
     - trim code, read when amp rises
   * - exposure
     - input real (V)
     - photodiode drop below vpd_reset at the signal sample
   * - col
     - output real (V)
     - column line, 0 V while sel is low
   * - vod
     - output real (V)
     - outp - outn, 0 V in az

The parameters are module variables with the tt values of the model bench as defaults. The task load_parameters(path) reads a file of "name value" lines with # comments and stops with $fatal on an unknown name, a word that is not a number, a value out of range or a file without parameters. The function set_parameter(name, value) sets one. column_run takes the file as +parameters=FILE. `make records` writes one file a corner and condition, build/records/parameters/CORNER_trim.par at the corner's process, 3.3 V and 27 C, and build/records/parameters/CORNER_hold.par at the corner's own supply and temperature. Each comes from the block benches of tcl/blocks.tcl on the extracted core, run with the corner's header and netlist.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Meaning
     - Set by
   * - vdd, temp
     - V, C
     - supply and temperature of the condition
     - the condition
   * - vpd_reset
     - V
     - photodiode level after the pixel reset
     - the condition (equal to vdd)
   * - cs, cf0
     - F
     - sampling capacitance and feedback capacitance at code 0
     - blocks::capacitances
   * - dc1, dc2, dc4, dc8
     - F
     - feedback capacitance of each code bit
     - blocks::capacitances
   * - cp
     - F
     - parasitic capacitance of a summing node
     - blocks::capacitances
   * - a0
     - V/V
     - chord gain of the OTA in the amplify phase
     - blocks::transfer
   * - vos
     - V
     - input offset of the OTA
     - blocks::transfer
   * - vod_min, vod_max
     - V
     - ends of the output range
     - blocks::transfer
   * - vpre
     - V
     - preset difference of the feedback capacitors
     - blocks::transfer (vref)
   * - a_sf, v_sf
     - V/V, V
     - pixel follower on the column sink, col = a_sf Vpd - v_sf
     - blocks::transfer
   * - slew, tau
     - V/s, s
     - slew rate and time constant of the amplify step
     - blocks::settling
   * - a_sh
     - V/V
     - sampling gain of the column line onto Cs
     - blocks::sampling
   * - noise
     - 1
     - scale of the kT/C draw, 0 to switch it off
     - 1 in the records' files, 0 in the model bench
   * - seed
     - 1
     - seed of the kT/C draw, a positive integer
     - 1 in the records' files, the die's seed in the model bench

The seed is a module variable, and each sample advances it, so two reads of one level differ by the kT/C noise in any testbench. In the test, Verilator 5.046 and Icarus 13 drew the same two reads from the default seed (0.823565 V and 0.823241 V, against 0.823300 V without noise).

The model bench derives every parameter from block benches at its corner, at 3.3 V and 27 C and again at the corner's supply and temperature. Cs, Cf0, the trim units and Cp are read as admittances of the drawn core and the stage's sampling capacitors in the amplify phase, so the switches, the OTA input and the extracted wiring count. A0 is the chord of the core's DC transfer from -Vpre to 2 V - Vpre, and the output range ends where the incremental gain falls to a tenth of A0. The slew rate and tau come from an amplify-phase step of the core, Vpre from vref, a_sf and v_sf from the pixel on the column sink. a_sh comes from a primer, a dark and a bright read of the stage, the pixel and the drivers, because the switches' injected charge, the column line's last settling and the sampling reference's recovery all follow the column level. Without a_sh (1.0013 at tt) the model would lie about 0.1 % below the transistors, as worked out from the tt figures, and an a_sh taken from a shortened sequence with the photodiode held by a voltage source put the model 0.109 % above them at ss_3v0_85c in a run outside CI. The bench trims the model and the transistors with the same search at 3.3 V and 27 C, holds each code at the corner on the same die, and prints the held gain difference, with the model's kT/C draw switched off because the transistor runs are noiseless.

.. list-table::
   :header-rows: 1

   * - Figure (model bench, CI run)
     - tt
     - ss_3v0_m20c
     - ss_3v0_85c
     - ff_3v6_m20c
   * - code, model / transistors
     - 7 / 7
     - 7 / 7
     - 7 / 7
     - 6 / 6
   * - held gain, model / transistors
     - 1.99513 / 1.99490
     - 1.99563 / 1.99545
     - 1.99490 / 1.99473
     - 2.00591 / 2.00567
   * - gain_diff_pct
     - 0.012
     - 0.009
     - 0.009
     - 0.012
   * - Cs, Cf0 (pF)
     - 2.000, 0.962
     - 2.199, 1.057
     - 2.200, 1.057
     - 1.800, 0.867
   * - dc1, dc8 (fF)
     - 5.82, 46.85
     - 6.35, 51.09
     - 6.35, 51.11
     - 5.29, 42.61
   * - A0 (dB), tau (ns), slew (V/us)
     - 76.5, 28.7, 22.2
     - 75.3, 29.5, 20.1
     - 75.7, 34.7, 19.8
     - 76.3, 23.9, 25.6
   * - Vpre (V), a_sh
     - 0.999, 1.00133
     - 0.908, 1.00069
     - 0.908, 1.00029
     - 1.091, 1.00204

Logic
-----

column_ctrl is checked by a self-checking bench in Verilator around the model (benches/logic_tb.sv). It compares every clock of back-to-back reads with its own timing table, checks a dead clock between every pair of phases that touch the column line or the Cf plates, that az opens a clock before pre and amp rises a clock after pre falls, trims 34 model dies whose gain crosses 2.000 from code -2 to 17 (so both ends of the range are covered), loads codes through code_load and asserts reset in the middle of reads and of a search. A reset test in Icarus (benches/logic_reset_tb.sv) drives every input unknown through reset and counts unknown or high-impedance outputs after it. The flow script (flow/column_ctrl.tcl) takes column_ctrl through the stock OpenROAD flow for ihp-sg13g2 at 25 MHz with slow and fast Liberty corners and a 5 % derate, and times the routed block with each corner's Liberty loaded alone.

.. list-table::
   :header-rows: 1

   * - Figure (CI run)
     - Result
   * - logic bench failures
     - 0
   * - outputs unknown after reset (Icarus)
     - 0
   * - setup slack, slow / fast Liberty, 5 % derate
     - 30.08 / 31.21 ns
   * - hold slack, slow / fast Liberty, 5 % derate
     - 0.283 / 0.117 ns
   * - routed violations
     - 0
   * - column_ctrl power, typical Liberty, 25 MHz
     - 73.9 uW

Layout
------

cds_core (ota, cmfb, bias_gen and both cf_trim arrays) is drawn by layout/cds_core.tcl in Magic from the kit's device generators, 152.5 um x 162.5 um (24694 um2). The input pair is a cross-quad with dummies, the mirror, cascode and CMFB pairs are ABBA rows about the OTA's axis, and the Cf pieces and units of both sides form one common-centroid array in a ring of dummies. The OTA outputs, the Cf far plates, the CMFB output and the folding-source gates are separate pins, which cds_stage joins. Each CMFB level shifter is bypassed by a 202 fF cap_cmim between Metal5 and TopMetal1, the lsp and lsn ones over the empty part of the input pair's row and the lsr one over the CMFB tails, so they add no area. In the CI run the kit's DRC found no error and LVS matched, and `make rules` measured a largest substrate-tie distance of 13.3 um against the 20 um of LU.b and no wide-line spacing violations. On commit 843ff89, with the bypass capacitors and the shorter Cf0 pieces, `signoff run signoff/cds_core.toml` ended SIGNOFF PASS (no DRC error, 133 devices and 30 ports matched) and `make rules` again gave 13.3 um and no wide-line spacing violations.

The extracted netlist holds five nodes that connect to nothing, each with 3.4 to 8.4 fF, which signoff ties to ground through 1e15 ohm. They are the bodies of the five rhigh resistors (the three level shifters and the two CMFB degeneration resistors), which Magic extracts as nodes of their own. They cannot be tied or removed without shorting the resistors, and their capacitance is already in the kit's rhigh model, which puts 5.97 fF (61.67 um) or 2.44 fF (24.61 um) of body capacitance at the two ends (an ngspice AC run of the model at tt).

.. image:: cds_core_layout.png

Known limits
------------

The dark level grows with the time that a row spends deselected, by about 70 mV of column over 18.8 us at tt and 108 mV at ss_3v0_85c, because a deselected row lifts the photodiode above vdd (see Dark level and integration time). Read optical-black rows with the same timing as the image rows.

The OTA offset is not stored, so every column carries a fixed offset (sigma about 11 mV at the output) that a dark read of each column must remove after the ADC.

The model's OTA gain does not depend on the output level, so its ramps carry no static nonlinearity, and its offset holds only the core's input offset. Use the transistor benches for INL and for the offset spread of a whole column.

The dark read after the brightest read of inl lies 0.003 % (tt, ss_3v0_m20c) to 0.052 % (ff_3v6_m20c) of full scale from a dark read after a dark one in the CI run of commit 0c52cf8 (0.034 % at ss_3v0_85c), and make characterise gave 0.054 % after a full-scale read and 0.072 % after an overloaded one at ss_3v0_85c. No row of the specification judges this lag.

The design is signed off on the four corners of the specification's check and on two crossings that project rows hold (fast process at 3.0 V and 85 C for the column settling, slow process at 3.6 V and -20 C for the extracted core's common-mode loop). The other crossings were run once outside CI, as doc/crossings.rst records. column_ctrl's own power is not in the power row's figure.
