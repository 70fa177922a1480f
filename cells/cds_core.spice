* CDS amplifier core
.subckt cds_core inp inn outp outn cf_outp cf_outn vcmfb cmfb_out vocm vhi vlo iref vbn_col vbnc_col
+ clr clr_b pre pre_b amp amp_b code0 code1 code2 code3 code0_b code1_b code2_b code3_b vdd vss

* bias, amplifier and common-mode loop
xbias iref vbn vbnc vbpc vtail vcmfb_tail vbn_col vbnc_col vbp vdd vss bias_gen
xota inp inn outp outn vcmfb vtail vbnc vbpc vbn vdd vss ota
* The CMFB output and the folding-source gates leave on their own pins, for the same reason.
xcmfb outp outn vocm cmfb_out vcmfb_tail vbp vdd vss cmfb

* feedback capacitors, Cf_a preset to vhi and Cf_b to vlo
* Their far plates leave on their own pins, so that a bench can break the loop of the drawn core.
xcfa inp cf_outn vhi clr clr_b pre pre_b amp amp_b code0 code1 code2 code3 code0_b code1_b code2_b code3_b vdd vss cf_trim
xcfb inn cf_outp vlo clr clr_b pre pre_b amp amp_b code0 code1 code2 code3 code0_b code1_b code2_b code3_b vdd vss cf_trim

.ends cds_core
