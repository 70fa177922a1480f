* CDS stage of gain 2
.subckt cds_stage col outp outn shs shs_b shr shr_b clr clr_b az az_b pre pre_b amp amp_b
+ code0 code1 code2 code3 code0_b code1_b code2_b code3_b vocm vhi vlo iref vbn_col vbnc_col vdd vss

* sampling switches from the column line
xshs col sig shs shs_b vdd vss tgate
xshr col rst shr shr_b vdd vss tgate

* sampling capacitors, bottom plate on the column side
* 36.46 um square: 1.5 fF/um2 x 1329 um2 plus 40 aF/um x 146 um of perimeter gives 2.00 pF.
xcs_sig inp sig cap_cmim w=36.46u l=36.46u
xcs_rst inn rst cap_cmim w=36.46u l=36.46u

* column plates to the sampling reference at clr, shorted together in amp
* vsample sits 0.05 V (tt) to 0.26 V (ss_3v0_85c) above the reset level of the column, so shs and shr
* start the line near where it settles. With az closed both plates of each Cs meet on vsample, so the clear empties Cs
* without drawing a net charge from the reference.
xclr_sig sig vsample clr clr_b vdd vss tgate
xclr_rst rst vsample clr clr_b vdd vss tgate
xamp sig rst amp amp_b vdd vss tgate

* auto-zero, both summing nodes on the sampling reference and the outputs shorted
* Two gates a side halve the clear time constant of Cf in the clr clock.
xaz_p inp vsample az az_b vdd vss tgate
xaz_p2 inp vsample az az_b vdd vss tgate
xaz_n inn vsample az az_b vdd vss tgate
xaz_n2 inn vsample az az_b vdd vss tgate
xaz_out outp outn az az_b vdd vss tgate

* sampling reference, vlo held while az is high and buffered
* The hold keeps the preset kick of Cf_b on vlo (0.25 V at clock 2) out of the reference during shs and shr.
xhold vlo vlo_held az_b az vdd vss tgate
* 1 pF against the 54 fF follower gate: a kick on vsample moves the held level by 5 % and takes it back
xchold vlo_held vss cap_cmim w=25.76u l=25.76u
xref vlo_held vsample vdd vss ref_buffer

* The Cf far plates join the OTA outputs here, outside the drawn core, and the CMFB output
* joins the folding-source gates.
xcore inp inn outp outn outp outn vcmfb vcmfb vocm vhi vlo iref vbn_core vbnc_col clr clr_b pre pre_b amp amp_b
+ code0 code1 code2 code3 code0_b code1_b code2_b code3_b vdd vss cds_core

* column sink bias filter
* The bias generator's noise on vbn_col was 217 of the 302 uV of read noise at tt. 30 kohm and 5 pF put a
* pole near 800 kHz with the replica's own 1/gm, and the estimate falls to 257 uV. Larger resistors
* filtered more but held the sink gate's kick from the column line into the next read (inl lag 0.056 %
* FS at tt with 60 kohm and 5 pF, against 0.011 % FS here).
xrfilt vbn_core vbn_col vss rhigh w=0.5u l=11u
xcfilt vbn_col vss cap_cmim w=57.5u l=57.5u

* estimated plate and wiring capacitance until the core is extracted
* Column plates: the Metal5 bottom plate over field, about 0.012 fF/um2 of 1329 um2, plus 80 um of Metal2.
cwsig sig vss 24f
cwrst rst vss 24f
.ends cds_stage
