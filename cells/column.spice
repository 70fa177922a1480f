* Pixel column
.subckt column pd clk rst_n start code_load code_in0 code_in1 code_in2 code_in3 iref col outp outn vdd vddd vss

* pixel and column sink
xpix pd rst_row sel col vdd vss pixel_3t
xsink col vbn_col vbnc_col vlo vdd vss col_sink

* references
xvref vocm vlo vhi vdd vss vref

* CDS stage
xstage col outp outn shs shs_b shr shr_b clr clr_b az az_b pre pre_b amp amp_b
+ code0 code1 code2 code3 code0_b code1_b code2_b code3_b vocm vhi vlo iref vbn_col vbnc_col vdd vss cds_stage

* level shifters and switch drivers
xdsel sel_l sel sel_b vddd vdd vss phase_driver
xdrst rst_pix_l rst_pix rst_pix_b vddd vdd vss phase_driver
* reset row line, about 5 kohm and 1 pF
* The rising edge (about 5 ns) turns the reset PMOS off gradually, so that its channel charge
* drains to vdd and does not lift the photodiode above vdd, where its junction to the n-well
* leaks. 20 kohm did that too, but its falling edge left a bright photodiode short of a full
* reset at ss and 85 C.
xrrow rst_pix_b rst_row vss rppd w=1u l=19u
xcrow rst_row vss cap_cmim w=25.76u l=25.76u
xdclr clr_l clr clr_b vddd vdd vss phase_driver
xdaz az_l az az_b vddd vdd vss phase_driver
xdpre pre_l pre pre_b vddd vdd vss phase_driver
xdshs shs_l shs shs_b vddd vdd vss phase_driver
xdshr shr_l shr shr_b vddd vdd vss phase_driver
xdamp amp_l amp amp_b vddd vdd vss phase_driver
xdc0 code0_l code0 code0_b vddd vdd vss phase_driver
xdc1 code1_l code1 code1_b vddd vdd vss phase_driver
xdc2 code2_l code2 code2_b vddd vdd vss phase_driver
xdc3 code3_l code3 code3_b vddd vdd vss phase_driver

* column_ctrl under cosimulation
* The deck defines the model card column_ctrl_cosim with the full path of the compiled model.
acosim_in [clk rst_n start code_load code_in3 code_in2 code_in1 code_in0]
+ [clk_d rst_n_d start_d code_load_d code_in3_d code_in2_d code_in1_d code_in0_d] cosim_in
acosim [clk_d rst_n_d start_d code_load_d code_in3_d code_in2_d code_in1_d code_in0_d]
+ [sel_d rst_pix_d clr_d az_d pre_d shs_d shr_d amp_d code3_d code2_d code1_d code0_d] column_ctrl_cosim
acosim_out [sel_d rst_pix_d clr_d az_d pre_d shs_d shr_d amp_d code3_d code2_d code1_d code0_d]
+ [sel_l rst_pix_l clr_l az_l pre_l shs_l shr_l amp_l code3_l code2_l code1_l code0_l] cosim_out
.model cosim_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=0.1n fall_delay=0.1n
.model cosim_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=0.2n t_fall=0.2n
.ends column
