* Cascoded column sink
.subckt col_sink col vbn_col vbnc_col vlo vdd vss

* overload clamp, off over the read range
* An overloaded photodiode turns the follower off and the sink pulls col to 0 V, so the sink leaves
* saturation and kicks its filtered gate, which the next read saw as a 0.27 % FS lag at tt. The clamp
* follows vlo and holds col near 0.3 V at tt, 0.35 V under the lowest column level of a read there;
* 16 um / 1 um keeps its Vgs near threshold. inl at ss_3v0_m20c, the lowest column, did not move.
xclamp vdd vlo col vss sg13_hv_nmos w=16u l=1u

* cascode at 100 mV overdrive, so col can fall to 0.45 V
xm2 col vbnc_col mid vss sg13_hv_nmos w={col_w_m2} l=1u ng=2
* 24 uA sink, drain held at 0.2 V by the cascode, for a follower that settles the column
* line within the sampling window
xm1 mid vbn_col vss vss sg13_hv_nmos w={col_w_m1} l=2u ng=2
.ends col_sink
