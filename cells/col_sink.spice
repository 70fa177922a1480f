* Cascoded column sink
.subckt col_sink col vbn_col vbnc_col vss

* cascode at 100 mV overdrive, so col can fall to 0.45 V
xm2 col vbnc_col mid vss sg13_hv_nmos w={col_w_m2} l=1u ng=2
* 24 uA sink, drain held at 0.2 V by the cascode, for a follower that settles the column
* line within the sampling window
xm1 mid vbn_col vss vss sg13_hv_nmos w={col_w_m1} l=2u ng=2
.ends col_sink
