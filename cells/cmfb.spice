* Common-mode feedback
.subckt cmfb outp outn vocm vcmfb vcmfb_tail vbp vdd vss

* input level shift, 1 uA from a quarter copy of the bias PMOS reference through 200 kohm
* The pairs sense outp + 0.2 V, outn + 0.2 V and vocm + 0.2 V, so their tails keep 0.15 V above
* saturation with an output 0.6 V under vocm at 3.0 V. L of 4 um keeps the load on the outputs
* near 80 Mohm.
xmlsp lsp vbp vdd vdd sg13_hv_pmos w={bias_w_mp0/4} l=4u
xrlsp lsp outp vss rhigh w=0.5u l={cmfb_l_rshift}
xmlsn lsn vbp vdd vdd sg13_hv_pmos w={bias_w_mp0/4} l=4u
xrlsn lsn outn vss rhigh w=0.5u l={cmfb_l_rshift}
xmlsr lsr vbp vdd vdd sg13_hv_pmos w={bias_w_mp0/4} l=4u
xrlsr lsr vocm vss rhigh w=0.5u l={cmfb_l_rshift}
* bypass across each shifter, top plate on the shifted node
* 22 um x 6.05 um gives 202 fF, about eight times what the extracted wiring puts on each shifted node, so
* the shifter's 200 kohm no longer adds a pole to the common-mode loop.
xcbp lsp outp cap_cmim w=22u l=6.05u
xcbn lsn outn cap_cmim w=22u l=6.05u
xcbr lsr vocm cap_cmim w=22u l=6.05u
* returns the reference shifter's 1 uA, so that the vocm tap carries no current
xmlsk vocm vcmfb_tail vss vss sg13_hv_nmos w={bias_w_mcmt/2} l=2u

* diode loads, 22.5 uA each at balance, half of M4 so the loop gain is 2
xm12 vcmfb vcmfb vdd vdd sg13_hv_pmos w={cmfb_w_m12} l=1u ng=4
xm13 sum sum vdd vdd sg13_hv_pmos w={cmfb_w_m12} l=1u ng=4

* pair comparing outp with vocm, 11.25 uA a side at 60 mV overdrive
xm14 sum lsp sa vss sg13_hv_nmos w={cmfb_w_m14} l=0.5u ng=2
xm15 vcmfb lsr sb vss sg13_hv_nmos w={cmfb_w_m14} l=0.5u ng=2
* 80 kohm between split tails steers fully only at 0.9 V, so the pair stays
* linear over vocm +/- 0.6 V
xr1 sa sb vss rhigh w=0.5u l={cmfb_l_rdeg}
* tails at 80 mV overdrive for headroom
xm18 sa vcmfb_tail vss vss sg13_hv_nmos w={cmfb_w_m18} l=2u ng=4
xm19 sb vcmfb_tail vss vss sg13_hv_nmos w={cmfb_w_m18} l=2u ng=4

* pair comparing outn with vocm
xm16 sum lsn sc vss sg13_hv_nmos w={cmfb_w_m14} l=0.5u ng=2
xm17 vcmfb lsr sd vss sg13_hv_nmos w={cmfb_w_m14} l=0.5u ng=2
xr2 sc sd vss rhigh w=0.5u l={cmfb_l_rdeg}
xm20 sc vcmfb_tail vss vss sg13_hv_nmos w={cmfb_w_m18} l=2u ng=4
xm21 sd vcmfb_tail vss vss sg13_hv_nmos w={cmfb_w_m18} l=2u ng=4
.ends cmfb
