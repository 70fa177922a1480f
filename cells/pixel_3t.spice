* 3T pixel
.subckt pixel_3t pd rst_n sel col vdd vss
* hard reset to vdd through a PMOS, so the reset level carries no threshold drop
* 0.45 um cuts the gate overlap and drain junction of 0.6 um by a quarter: the overlap kicks pd above
* vdd when the gate rises, and the junction then leaks it back. 0.3 um left a bright photodiode short
* of a full reset through the slow row line (lag 0.023 % FS at tt against 0.007 %).
xrst pd rst_n vdd vdd sg13_hv_pmos w=0.45u l=0.4u
* follower at 24 uA, L = 1 um puts the reset level near 2.0 V, gain 0.82 to 0.83 over the swing
xsf vdd pd sf vss sg13_hv_nmos w=2u l=1u
* row select, 8 um so that it stays in triode at the reset level with its gate only 1.3 V above col
xsel sf sel col vss sg13_hv_nmos w=8u l=0.45u
.ends pixel_3t
