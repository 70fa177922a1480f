* Bias generator
.subckt bias_gen iref vbn vbnc vbpc vtail vcmfb_tail vbn_col vbnc_col vbp vdd vss

* reference diode for the 10 uA bench current
xmb0 iref iref vss vss sg13_hv_nmos w={bias_w_mb0} l=4u ng=4
* NMOS copies, 4 uA to the PMOS reference and 3 uA to the vbpc replica
xmn1 vbp iref vss vss sg13_hv_nmos w={bias_w_mn1} l=4u ng=2
xmn2 vbpc iref vss vss sg13_hv_nmos w={bias_w_mn2} l=4u

* PMOS reference, 4 uA, its gate exported as vbp for the CMFB level shift
xmp0 vbp vbp vdd vdd sg13_hv_pmos w={bias_w_mp0} l=4u ng=2
* PMOS copies: 3 uA vbnc, 4 uA vbn, 3 uA vtail, 2 uA vcmfb_tail, 8 uA vbn_col, 1.5 uA vbnc_col
xmp1 vbnc vbp vdd vdd sg13_hv_pmos w={bias_w_mp1} l=4u ng=2
xmp2 vbn vbp vdd vdd sg13_hv_pmos w={bias_w_mp2} l=4u ng=2
xmp3 vtail vbp vdd vdd sg13_hv_pmos w={bias_w_mp3} l=4u ng=2
xmp4 vcmfb_tail vbp vdd vdd sg13_hv_pmos w={bias_w_mp4} l=4u
xmp5 vbn_col vbp vdd vdd sg13_hv_pmos w={bias_w_mp5} l=4u
xmp6 vbnc_col vbp vdd vdd sg13_hv_pmos w={bias_w_mp6} l=4u

* vbpc: M6 replica at 3 uA on a triode PMOS that shares its gate, so node A sits 0.5 V under vdd
* by device ratios and follows the supply
xmbpt pcs vbpc vdd vdd sg13_hv_pmos w={bias_w_mbpt} l=4u
xmbpc vbpc vbpc pcs vdd sg13_hv_pmos w={bias_w_mbpc} l=1u

* vbnc: M8 replica at 3 uA on a triode NMOS that shares its gate, so node B sits at 0.5 V
* L of 8 um keeps the triode device above the minimum width at 3 uA
xmbnc vbnc vbnc ncs vss sg13_hv_nmos w={bias_w_mbnc} l=1u
xmbnt ncs vbnc vss vss sg13_hv_nmos w={bias_w_mbnt} l=8u

* vbn: high-swing replica of M8 over M10 at 4 uA
xmbnx vbn vbnc bns vss sg13_hv_nmos w={bias_w_mbnx} l=1u
xmbn bns vbn vss vss sg13_hv_nmos w={bias_w_mbn} l=2u

* vtail: M3 replica diode at 3 uA
xmtail vtail vtail vss vss sg13_hv_nmos w={bias_w_mtail} l=2u

* vcmfb_tail: CMFB tail replica diode at 2 uA
xmcmt vcmfb_tail vcmfb_tail vss vss sg13_hv_nmos w={bias_w_mcmt} l=2u

* vbnc_col: column cascode replica at 1.5 uA on a triode NMOS that holds its source at 0.2 V
xmcolc vbnc_col vbnc_col ccs vss sg13_hv_nmos w={bias_w_mcolc} l=1u
xmcolt ccs vbnc_col vss vss sg13_hv_nmos w={bias_w_mcolt} l=4u

* vbn_col: high-swing replica of the column sink at 8 uA
* A third of the sink current: the bias chain reaches the sink through this ratio, and at
* 1:12 it put 340 uV of noise into the double-sampled read.
xmcolx vbn_col vbnc_col cbs vss sg13_hv_nmos w={bias_w_mcolx} l=1u
xmcolb cbs vbn_col vss vss sg13_hv_nmos w={bias_w_mcolb} l=2u
.ends bias_gen
