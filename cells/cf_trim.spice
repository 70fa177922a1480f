* Trimmed feedback capacitor
.subckt cf_trim in out vpre clr clr_b pre pre_b amp amp_b code0 code1 code2 code3 code0_b code1_b code2_b code3_b vdd vss

* fixed part, top plate on the summing node
* Cf0 = 0.958 pF puts code 7 on a gain of 2.000 at 3.3 V and 27 C on the column with the extracted core.
* It is four equal pieces so that both sides share one common-centroid array. Each piece is
* 12.60 um x 12.57 um (1.5 fF/um2 x 158.4 um2 plus 40 aF/um x 50.3 um), 0.57 fF under the 12.60 um
* square that left code 7 at -0.255 %. The generator centres the plate, so l keeps to a 10 nm grid,
* and one 10 nm step of l moves Cf0 by 0.76 fF, about 0.076 % of gain.
xcf0_0 in fp cap_cmim w=12.60u l=12.57u
xcf0_1 in fp cap_cmim w=12.60u l=12.57u
xcf0_2 in fp cap_cmim w=12.60u l=12.57u
xcf0_3 in fp cap_cmim w=12.60u l=12.57u

* far plate to the output (clr, amp) or to the preset reference (pre)
* Two gates for clr: Cf must empty within one clock, through clr and the az switch in series.
xsw_clr fp out clr clr_b vdd vss tgate
xsw_clr2 fp out clr clr_b vdd vss tgate
xsw_amp fp out amp amp_b vdd vss tgate
xsw_pre fp vpre pre pre_b vdd vss tgate

* binary units of dC, each behind its code switch
* An unused unit's far plate is held at vss, so it adds no charge to the summing node.

* bit 0
* 1.88 um square: 1.5 fF/um2 x 3.53 um2 plus 40 aF/um x 7.52 um gives dC = 5.60 fF, so the
* span is at least +/-4.1 % at every corner, with room for the extracted wiring
xcu0_0 in u0 cap_cmim w=1.88u l=1.88u
xsw_code0 u0 fp code0 code0_b vdd vss tgate
* minimum pull-down, it holds a few fF
xoff0 u0 code0_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* bit 1, one instance a unit for its own mismatch draw
xcu1_0 in u1 cap_cmim w=1.88u l=1.88u
xcu1_1 in u1 cap_cmim w=1.88u l=1.88u
xsw_code1 u1 fp code1 code1_b vdd vss tgate
xoff1 u1 code1_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* bit 2, one instance a unit for its own mismatch draw
xcu2_0 in u2 cap_cmim w=1.88u l=1.88u
xcu2_1 in u2 cap_cmim w=1.88u l=1.88u
xcu2_2 in u2 cap_cmim w=1.88u l=1.88u
xcu2_3 in u2 cap_cmim w=1.88u l=1.88u
xsw_code2 u2 fp code2 code2_b vdd vss tgate
xoff2 u2 code2_b vss vss sg13_hv_nmos w=0.5u l=0.45u

* bit 3, one instance a unit for its own mismatch draw
xcu3_0 in u3 cap_cmim w=1.88u l=1.88u
xcu3_1 in u3 cap_cmim w=1.88u l=1.88u
xcu3_2 in u3 cap_cmim w=1.88u l=1.88u
xcu3_3 in u3 cap_cmim w=1.88u l=1.88u
xcu3_4 in u3 cap_cmim w=1.88u l=1.88u
xcu3_5 in u3 cap_cmim w=1.88u l=1.88u
xcu3_6 in u3 cap_cmim w=1.88u l=1.88u
xcu3_7 in u3 cap_cmim w=1.88u l=1.88u
xsw_code3 u3 fp code3 code3_b vdd vss tgate
xoff3 u3 code3_b vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends cf_trim
