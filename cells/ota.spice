* Folded-cascode OTA
.subckt ota inp inn outp outn vcmfb vtail vbnc vbpc vbn vdd vss

* input pair, 15 uA each at 165 mV overdrive, inp folds into the outn branch
* L of 2 um for gate area: the sampling does not store the offset, so the pair sets the column spread
xm1 an inp tail vss sg13_hv_nmos w={ota_w_m1} l=2u
xm2 ap inn tail vss sg13_hv_nmos w={ota_w_m1} l=2u
* tail, 30 uA with node C at 0.72 V
xm3 tail vtail vss vss sg13_hv_nmos w={ota_w_m3} l=2u ng=4

* folding sources, 45 uA each with node A 0.5 V under vdd
xm4 an vcmfb vdd vdd sg13_hv_pmos w={ota_w_m4} l=1u ng=8
xm5 ap vcmfb vdd vdd sg13_hv_pmos w={ota_w_m4} l=1u ng=8

* PMOS cascodes, 30 uA each
xm6 outn vbpc an vdd sg13_hv_pmos w={ota_w_m6} l=1u ng=6
xm7 outp vbpc ap vdd sg13_hv_pmos w={ota_w_m6} l=1u ng=6

* NMOS cascodes, 30 uA each with node B at 0.5 V
xm8 outn vbnc bn vss sg13_hv_nmos w={ota_w_m8} l=1u ng=2
xm9 outp vbnc bp vss sg13_hv_nmos w={ota_w_m8} l=1u ng=2

* sinks, 30 uA each, L of 2 um for output resistance
xm10 bn vbn vss vss sg13_hv_nmos w={ota_w_m10} l=2u ng=4
xm11 bp vbn vss vss sg13_hv_nmos w={ota_w_m10} l=2u ng=4
.ends ota
