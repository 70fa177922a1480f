Linearity and settling bench conditions
=======================================

inl lit its brightest read with a light of 2.25 and so read a column swing of 0.995 V at tt, 0.973 V at ss_3v0_m20c and 0.927 V at ss_3v0_85c, short of the 1.0 V that the row names. settle stepped Vod in one direction only, by 0.78 to 0.93 V. inl now lights its brightest read with 2.5, prints the swing and fails when it is under 1.0 V. settle measures the dark read's step down to -Vpre and the brightest read's step to the top of the range, prints both and reports the slower.
