# okacolumn

okacolumn is a trimmed correlated-double-sampling pixel column for an image-sensor readout chip on IHP SG13G2. A 3T pixel drives a cascoded column sink, and a switched-capacitor CDS stage of gain 2 samples the signal level and then the reset level onto the two sides of a fully differential folded-cascode OTA. A 4-bit feedback-capacitor trim, found once in production at 3.3 V and 27 C, holds the gain within 0.5 % of 2.000 over 3.0 to 3.6 V and -20 to 85 C, at a 2 V differential full scale. The analog blocks run on 3.3 V with sg13_hv devices and cap_cmim capacitors. The read sequencer and the trim search are synthesisable SystemVerilog on the 1.2 V core supply, and reach the switches through the kit's sg13g2_LevelUp cells. A real-number SystemVerilog model of the column runs in Verilator.

## Results

| Row | Limit | Result | Circuit | Bench, worst corner |
|---|---|---|---|---|
| trim_typical (production trim at tt) | at most 0.5 % | 0.027 % at code 7 | column with extracted core | trim, tt |
| gain_error (held code, 8 dies a corner) | at most 0.5 % | 0.116 % | column with extracted core | gain, ff_3v6_m20c die 1 (tt 0.068, ss_3v0_m20c 0.044, ss_3v0_85c 0.068) |
| trim_span_up | at least 3 % | 4.23 % | column with extracted core | trim_span, ss_3v0_85c |
| trim_span_down | at least 3 % | 4.45 % | column with extracted core | trim_span, ss_3v0_m20c |
| inl | at most 0.1 % FS | 0.029 % FS | column with extracted core | inl, tt; column swing at least 1.085 V (ss_3v0_85c) |
| settling (0.1 %) | at most 500 ns | 321 ns | column with extracted core | settle, ss_3v0_85c, bright step +1.08 V (dark step -0.95 V in 202 ns) |
| ota_dc_gain | at least 60 dB | 71.4 dB, extracted 71.4 dB | schematic OTA; extracted core | ota_ac, ss_3v0_85c in both |
| pm_differential | at least 60 deg | 87.8 deg, extracted 86.4 deg | schematic OTA; extracted core | ota_ac, ff_3v6_m20c; extracted ss_3v0_m20c |
| pm_common_mode | at least 45 deg | 66.5 deg, extracted 65.3 deg | schematic OTA; extracted core | ota_ac, ss_3v0_m20c in both (extracted tt 66.7, ss_3v0_85c 67.7, ff_3v6_m20c 66.7) |
| read_noise (estimate) | at most 400 uV rms | 255.7 uV rms | column with extracted core | noise, tt |
| read_noise_stretch | at most 300 uV rms | 255.7 uV rms | column with extracted core | noise, tt |
| power | at most 1.0 mW | 0.825 mW | column with extracted core | power, tt |
| chain_inl_stretch | at most 1 % FS | 0.128 % FS | column with extracted core | chain_inl, ff_3v6_m20c |
| model_agreement | at most 0.1 % | 0.012 % | model against the column with extracted core | model, tt (ss_3v0_m20c 0.009, ss_3v0_85c 0.007, ff_3v6_m20c 0.010) |
| logic_bench | 0 failures | 0 | column_ctrl RTL with the model, Verilator | logic |
| logic_reset | 0 unknown outputs | 0 | column_ctrl RTL, Icarus | logic |
| setup_slack_slow | at least 0 ns | 30.08 ns | routed column_ctrl | flow, slow Liberty, 5 % derate |
| hold_slack_slow | at least 0 ns | 0.283 ns | routed column_ctrl | flow, slow Liberty, 5 % derate |
| setup_slack_fast | at least 0 ns | 31.21 ns | routed column_ctrl | flow, fast Liberty, 5 % derate |
| hold_slack_fast | at least 0 ns | 0.117 ns | routed column_ctrl | flow, fast Liberty, 5 % derate |
| route_violations | 0 | 0 | routed column_ctrl | flow |
| trim_residual (project row) | at most 0.5 % | 0.140 % | column with extracted core | gain, production trim of every die, ff_3v6_m20c die 1 (tt 0.068, ss_3v0_m20c 0.055, ss_3v0_85c 0.055) |
| read_noise_corners (project row) | at most 400 uV rms | 268.0 uV rms | column with extracted core | noise, ss_3v0_85c (ss_3v0_m20c 218.9, ff_3v6_m20c 247.9) |
| pm_common_mode_ss_3v6_m20c (project row) | at least 45 deg | 64.6 deg | extracted core | ota_ac of signoff/cds_core.toml, ss at 3.6 V and -20 C |
| cmfb_tail_margin (project row) | at least 0.15 V | 0.228 V | schematic CMFB | cmfb_range, ss_3v0_85c |
| column_settling (project row) | at most 0.4 mV | 0.186 mV | column with extracted core | gain, ss_3v0_85c die 6, 32 dies (tt 0.042, ss_3v0_m20c 0.084, ff_3v6_m20c 0.078) |
| column_settling_ff_hot_low_supply (project row) | at most 0.4 mV | 0.168 mV | column with extracted core | trim_span, ff at 3.0 V and 85 C |

The figures come from one CI run, `.ci/run` on a fresh clone of commit 0c52cf8 with an empty HOME, which ran `signoff run signoff/cds_core.toml` and `signoff run signoff/column.toml`. Both ended SIGNOFF PASS, with 24 of 24 rows met in signoff/column.toml and 5 of 5 in signoff/cds_core.toml, and signoff/pending lists nothing. The limits are the specification's. In every whole-column bench the drawn core (ota, cmfb, bias_gen and both cf_trim arrays) is simulated from the netlist that signoff extracts from its layout, and the pixel, the column sink, the switches, the references, the reference buffer, the sink bias filter and the drivers from their schematics with estimated plate and wiring capacitance. ota_ac and cmfb_range in signoff/column.toml use the schematic OTA, CMFB and bias generator, and ota_ac in signoff/cds_core.toml the extracted core alone. The read noise is an estimate from .noise plus sampled kT/C, because ngspice has no periodic noise analysis. The column settling is judged at five or more time constants of the column line after the switch that loaded it (71 to 84 ns, 7.6 to 12.3 time constants in that run).

A second CI run, on a fresh clone of commit 6e62719 (documents, plots, the records' noise step and a helper file of the long runs changed since), ended SIGNOFF PASS on both configurations with the same figures to the last digit, in 19 min 9 s of wall time and 121 min of CPU.

In the first run the kit's DRC found no error on the core and LVS matched, and every planted fault failed the check that it aims at: an OTA cascode bias slip (ota_dc_gain), a trim unit drawn at the wrong size (trim_span_down), pre held a clock into amp (logic_bench) and a substrate-tie strip left out (drc).

## Design

```
 light -> photodiode (pd)                                     outp, outn (0.5 pF each, ADC)
            |                                                         ^
         pixel_3t --col--+-- shs --||-- Cs_sig 2 pF --inp--+  ota   |
   rst_pix_b, sel       |                                 |  cmfb  +--> Vod = 2 (Vrst - Vsig) - Vpre
                        +-- shr --||-- Cs_rst 2 pF --inn--+        |
                    col_sink (24 uA)      clr, amp         cf_trim x2 (Cf0 + code x dC)
                                                          az: inp, inn on ref_buffer, outp-outn shorted
 iref 10 uA -> bias_gen -> ota, cmfb, col_sink          vref: vocm, vhi, vlo (preset)
 clk, rst_n, start, code_load, code_in -> column_ctrl (1.2 V) -> phase_driver (LevelUp) -> switches, code
```

The datasheet (doc/datasheet.rst) gives the read timing, the trim procedure, the offset and gain spread, the power by block, what an integrator needs (output range, reference current, power-up, clock and start, supply step, lag, dark level, area), the model and the layout, with the plots. doc/ota_sizing.rst gives the potential distribution sizing of the OTA, doc/design_review.rst the faults found in the plan and in the built column with their fixes and runs, doc/crossings.rst the runs at the crossings of the supply and temperature ranges, and doc/failures/ one note for each design failure with its cause and fix.

![The drawn core](doc/cds_core_layout.png)

## Using it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog 13, Verilator 5, Tcl 8.6, Magic and netgen with the kit's technology files, KLayout (which signoff runs for DRC), the OpenROAD flow scripts in `$FLOW_HOME` with OpenROAD, OpenSTA and Yosys, gnuplot and netpbm for the plots, and `signoff`, the sign-off command that this project uses for every check. Run `./setup.sh` once, as root, before any target: it installs the Debian packages that the targets run (make, Tcl, patch, gnuplot, netpbm, g++) where they are missing, and checks the other tools, `$PDK_ROOT` and `$FLOW_HOME`. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on the items that signoff/pending lists.

```
make check     # builds the logic and the model, re-runs the sizing, runs the Tcl tests, draws the core,
               # measures its kit rules, then signoff run on each configuration
make demo      # trims the column at tt on the extracted core and reads it at the code found: prints the code,
               # the core netlist, the samples, the gain and the run time, writes doc/column_read.png
make curves    # the gain at every trim code at each corner on the extracted core (doc/gain_vs_code.png)
make records   # the model's 256-level ramps, kT/C check, core offset and 1024-column Monte Carlo of trim
make flow      # column_ctrl through the stock OpenROAD flow, with its slack and power
make characterise  # the datasheet's runs: dark level against integration time, iref at +/-10 %, power-up,
               # a supply step, lag after full scale and overload, power at the corners
```

`.ci/run` runs `./setup.sh` and then `make check`. `make layout` draws the core into build/gds/cds_core.gds, `make rules` measures LU.b and the wide-line spacing on it, and `make layout-picture` writes doc/cds_core_layout.png. `make pdm` re-sizes the OTA by the potential distribution method and rewrites pdm/ota_sizes.spice. `tclsh tcl/datasheet_plots.tcl build/signoff/column/spec` writes the datasheet's INL, settling and noise plots from a signoff run of signoff/column.toml.

![Two reads at tt, code 7 found by the production trim, extracted core (make demo on commit 0c52cf8)](doc/column_read.png)

## CPU time

The CI run above took 20 min 12 s of wall time and 130 min of CPU on 8 cores, on an otherwise idle machine, within the 30 minutes that CI aims at and the 200 CPU minutes that a 2-core machine allows within its 120 minutes. The table gives the minutes that each bench's runs took in that run, from the times of each run's files, eight runs at a time, so each run took longer than it would alone. The set-up, the build, the sizing check, the Tcl tests, the layout, the rule scripts and signoff/cds_core.toml took about 1 min together, before signoff/column.toml started, whose rows took 17 min and whose faults 2 min.

| Bench | Runs | Minutes |
|---|---|---|
| gain | 32 | 79.4 |
| model | 4 | 14.1 |
| inl | 4 | 6.9 |
| chain_inl | 4 | 6.4 |
| settle | 4 | 5.4 |
| trim_span (with the crossing row) | 5 | 5.2 |
| trim | 1 | 2.0 |
| power | 1 | 1.9 |
| flow | 1 | 1.5 |
| ota_ac, cmfb_range, noise, logic | 13 | 1.3 |

The last landed CI run took 19 min 28 s and 123 min of CPU. A whole-column read costs about what it did: in this run the inl bench took 99 to 115 s for its 8 reads at the four corners, eight runs at a time, and before these changes one inl run at tt took 103 s beside other work. The gain bench took 6 minutes more than in the last landed run. The noise bench runs at every corner through the project row read_noise_corners, which adds about 20 s.

The gain bench is most of it. Each of its 32 dies is trimmed at 3.3 V and 27 C in one session of reads (a primer, then a spacer, a dark and a bright read for each code that the search asks for, the code loaded through code_load) and, away from 3.3 V and 27 C, read again at the held code in a run of its own. The reads use a 2 ns time step (inl, settle, power and chain_inl keep 1 ns, because 2 ns halved the lag that inl reads) and the KLU solver, which gave the same gain to seven digits and the same column levels to 1 uV as Sparse.

Each make target took this long on 8 cores, on a fresh clone with an empty HOME:

| Target | Wall | CPU |
|---|---|---|
| `./setup.sh` (packages already there) | 0.1 s | 0.1 s |
| `make all` | 9 s | 9 s |
| `make layout` | 3 s | 3 s |
| `make rules` | 1.2 s | 1.2 s |
| `make test` | 20 s | 15 s |
| `make pdm` | 6 s | 6 s |
| `make demo` (after `./setup.sh`) | 3 min 1 s | 3 min 0 s |
| `make records` | 10 min 44 s | 16 min |
| `make curves` (CURVES_JOBS=4) | 15 min 18 s | 37 min |
| `make characterise` | 18 min 51 s | 30 min |
| `make flow` | 1 min 24 s | 1 min 23 s |
| `make check` (`.ci/run`) | 20 min 12 s | 130 min |

The short targets and flow were timed while other work shared the machine, and make characterise ran beside other simulations. The demo, records and curves rows come from runs on commit 0c52cf8 made at the same time as each other, after the CI run. That records run stopped at its noise step, which read a figure that the noise bench no longer prints (doc/failures/records_noise_figure.rst); with the step mended, its rerun of the steps that had not run took 7 s and ended with status 0, and the row gives both runs together.

## Project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block |
| pdm/ | the potential distribution sizing (pdm.tcl) and the sizes it generates |
| rtl/ | column_seq, trim_search, trim_register, column_ctrl, and the simulation wrappers |
| flow/ | the script that takes column_ctrl through the stock OpenROAD flow, its settings and its SDC |
| model/ | the real-number column model, its command-line top and the make rules of the model and its long records |
| tcl/ | the whole-column deck writer, the production trim (against the transistors or the model), the trim stepper, the model runner, the model's block benches, the long records, the measurement library and the plot scripts |
| benches/ | the sign-off benches (ngspice decks, Tcl commands and the logic testbenches), the photodiode model, the column fixture, and the curves and records scripts |
| layout/ | the Magic script that draws cds_core, its picture script, and the LU.b and wide-line spacing measurements |
| tests/ | tcltest known-answer tests, their inputs and the planted faults in tests/cases |
| signoff/ | the configurations of the column and of the drawn core, the copies of the locked limits, and pending |
| doc/ | the datasheet, the OTA sizing, the design review, the crossing runs and one note for each design failure |

The datasheet (doc/datasheet.rst) is the user guide: ports, operating conditions, read timing, the trim procedure, every figure with its run, the offset and gain spread, the power by block, the model and the layout.
