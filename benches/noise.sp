* Read noise of the column, input-referred
.option sparse
.include $ROOT/cells/cds_stage.spice
.include $ROOT/benches/photodiode.spice

* circuit state: 1 signal sample (shs, az, pre), 2 auto-zero opening (az, pre), 3 amplify
.param state=1

* supplies and the 10 uA reference through its source impedance
vdd vdd 0 {vdd}
iref vdd iref_src 10u
rref vdd iref_src 100meg
rrefs iref_src iref 1k

* pixel, row selected, reset off, dark photodiode
xpix pd vdd vdd col vdd 0 pixel_3t
xpd pd 0 light photodiode
vlight light 0 0
* Hold the floating photodiode at the reset level through a noiseless 1 Gohm, so reset noise stays out.
vpd pd_set 0 {vdd}
rpd pd_set pd 1e9 noisy=0

* column sink and the rest of the array
xsink col vbn_col vbnc_col vlo vdd 0 col_sink
xcarray col 0 cap_cmim w=36.46u l=36.46u

* references
xvref vocm vlo vhi vdd 0 vref

* CDS stage at code 8, shr and clr open
xstage col outp outn shs shs_b 0 vdd 0 vdd az az_b pre pre_b amp amp_b
+ 0 0 0 vdd vdd vdd vdd 0 vocm vhi vlo iref vbn_col vbnc_col vdd 0 cds_stage

* ADC input, 0.5 pF per side
xcadcp outp 0 cap_cmim w=18.2u l=18.2u
xcadcn outn 0 cap_cmim w=18.2u l=18.2u

* switch gates at vdd or vss for the state
vshs shs 0 {state == 1 ? vdd : 0}
vshsb shs_b 0 {state == 1 ? 0 : vdd}
vaz az 0 {state < 3 ? vdd : 0}
vazb az_b 0 {state < 3 ? 0 : vdd}
vpre pre 0 {state < 3 ? vdd : 0}
vpreb pre_b 0 {state < 3 ? 0 : vdd}
vamp amp 0 {state == 3 ? vdd : 0}
vampb amp_b 0 {state == 3 ? 0 : vdd}

* DC paths for floating nodes
* Noiseless 1 Gohm sets the DC level of nodes that float in a state and is open above 1 kHz.
* The summing nodes return to the opposite outputs, which puts amp at Vod = 0, the middle of the range.
rdcsig xstage.sig col 1e9 noisy=0
rdcrst xstage.rst col 1e9 noisy=0
rdcinp xstage.inp outn 1e9 noisy=0
rdcinn xstage.inn outp 1e9 noisy=0
* The held copy of vlo floats while az is high, and its sample is the same at shs and shr.
rdchold xstage.vlo_held vlo 1e9 noisy=0

* probes, noiseless
* Differential voltage on the two Cf as the preset and auto-zero leave it.
* The extracted core is flat, so its inner nets carry their schematic path joined by underscores.
bcfdiff cfdiff 0 v = v(xstage.xcore.xcfb_fp) - v(xstage.inn) - v(xstage.xcore.xcfa_fp) + v(xstage.inp)
btemp tkelvin 0 v = temper + 273.15

* noise check fixtures, an on tgate into a Cs and an rhigh into 1 pF
vchk chk 0 dc {vdd/2} ac 1
xchkt chk chkcs vdd 0 vdd 0 tgate
xchkcs chkcs 0 cap_cmim w=36.46u l=36.46u
xchkr chk chkr 0 rhigh w=1u l=55.4u
xchkc chkr 0 cap_cmim w=25.76u l=25.76u

.control
set num_threads=1
echo ngspice has no periodic noise analysis and its devices are silent in transient. This read noise is an estimate from .noise plus sampled kT/C.

* band and read timing
* Integrate from 1 kHz, where the 1 Gohm DC paths are open, to 10 GHz. The switch gates move in about
* 1 ns, so the decade above 1 GHz overstates each sample a little, but at ff_3v6_m20c the Cf sample
* still held 29 % of its power between 100 MHz and 1 GHz. A run stops above a quarter in the top decade.
set fstart = 1e3
set fstop = 1e10
* shs opens at the end of clock 15 and shr at the end of clock 34, of 40 ns
set tpair = 7.6e-7

* operating point, Cs and temperature in the signal sample state
op
let ok = 0
let ok = (v(col) gt 0.45) & (v(col) lt v(vdd) - 0.3) & (abs(v(outp) - v(outn)) lt 0.05) & (abs(v(outp) + v(outn) - 2 * v(vocm)) lt 0.3)
if ok < 1
  echo noise: no valid operating point in the signal sample state
  quit 1
end
let tk = v(tkelvin)
let cs = @c.xstage.xcs_sig.c1[capacitance]
let csreset = @c.xstage.xcs_rst.c1[capacitance]
let cref = @c.xchkc.c1[capacitance]
let col = v(col)
let ok = 0
let ok = (tk gt 200) & (tk lt 400) & (cs gt 1e-12) & (cs lt 4e-12) & (csreset gt 1e-12) & (csreset lt 4e-12) & (cref gt 0.5e-12) & (cref lt 2e-12)
if ok < 1
  echo noise: temperature or capacitance out of range
  quit 1
end
set tk = "$&tk"
set cs = "$&cs"
set csreset = "$&csreset"
set cref = "$&cref"
echo signal sample state: column line $&col V and Cs $cs F at $tk K

* check MOS channel and rhigh noise against kT/C
destroy all
noise v(chkcs) vchk dec 20 $fstart $fstop
let np = 0
let np = length(onoise_total)
if np < 1
  echo noise: the tgate check did not run
  quit 1
end
let ratiomos = onoise_total / sqrt(boltz * $tk / $cs)
echo check: on tgate into Cs gives $&ratiomos of kT/C
let ok = 0
let ok = (ratiomos gt 0.8) & (ratiomos lt 1.25)
if ok < 1
  echo noise: MOS channel noise is missing or wrong in .noise
  quit 1
end
destroy all
noise v(chkr) vchk dec 20 $fstart $fstop
let np = 0
let np = length(onoise_total)
if np < 1
  echo noise: the rhigh check did not run
  quit 1
end
let ratiores = onoise_total / sqrt(boltz * $tk / $cref)
echo check: rhigh into 1 pF gives $&ratiores of kT/C
let ok = 0
let ok = (ratiores gt 0.8) & (ratiores lt 1.25)
if ok < 1
  echo noise: rhigh noise is missing or wrong in .noise
  quit 1
end


* device groups outside the drawn core, as sums of squared spectra
* The extracted core is flat and its devices keep no names, so each state's core share is
* the total less every group below.
set pixel_group = "onoise_n.xpix.xsf.nsg13_hv_nmos^2 + onoise_n.xpix.xsel.nsg13_hv_nmos^2 + onoise_n.xpix.xrst.nsg13_hv_pmos^2 + onoise_r.xcarray.r1^2"
set sink_group = "onoise_n.xsink.xm1.nsg13_hv_nmos^2 + onoise_n.xsink.xm2.nsg13_hv_nmos^2"
set sample_group = "onoise_n.xstage.xshs.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xshs.xp.nsg13_hv_pmos^2 + onoise_r.xstage.xcs_sig.r1^2 + onoise_n.xstage.xaz_p.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xaz_p.xp.nsg13_hv_pmos^2 + onoise_n.xstage.xaz_p2.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xaz_p2.xp.nsg13_hv_pmos^2"
set azswitch_group = "onoise_n.xstage.xaz_p.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xaz_p.xp.nsg13_hv_pmos^2 + onoise_n.xstage.xaz_p2.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xaz_p2.xp.nsg13_hv_pmos^2 + onoise_n.xstage.xaz_n.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xaz_n.xp.nsg13_hv_pmos^2 + onoise_n.xstage.xaz_n2.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xaz_n2.xp.nsg13_hv_pmos^2"
set buffer_group = "onoise_n.xstage.xref.xmf.nsg13_hv_pmos^2 + onoise_n.xstage.xref.xmsrc.nsg13_hv_pmos^2 + onoise_n.xstage.xref.xmref.nsg13_hv_pmos^2 + onoise_n.xstage.xref.xrref.nr1^2 + onoise_r.xstage.xref.xcd.r1^2 + onoise_n.xstage.xhold.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xhold.xp.nsg13_hv_pmos^2 + onoise_r.xstage.xchold.r1^2"
set vref_group = "onoise_n.xvref.xr1.nr1^2 + onoise_n.xvref.xr2.nr1^2 + onoise_n.xvref.xr3.nr1^2 + onoise_n.xvref.xr4.nr1^2 + onoise_r.xvref.xcd_hi.r1^2 + onoise_r.xvref.xcd_cm.r1^2 + onoise_r.xvref.xcd_lo.r1^2"
* every other switch and capacitor plate of the stage, the ADC load and the check fixtures
set other_group = "onoise_n.xstage.xshr.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xshr.xp.nsg13_hv_pmos^2 + onoise_n.xstage.xclr_sig.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xclr_sig.xp.nsg13_hv_pmos^2 + onoise_n.xstage.xclr_rst.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xclr_rst.xp.nsg13_hv_pmos^2 + onoise_n.xstage.xamp.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xamp.xp.nsg13_hv_pmos^2 + onoise_n.xstage.xaz_out.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xaz_out.xp.nsg13_hv_pmos^2 + onoise_r.xstage.xcs_rst.r1^2 + onoise_r.xcadcp.r1^2 + onoise_r.xcadcn.r1^2 + onoise_n.xchkt.xn.nsg13_hv_nmos^2 + onoise_n.xchkt.xp.nsg13_hv_pmos^2 + onoise_r.xchkcs.r1^2 + onoise_n.xchkr.nr1^2 + onoise_r.xchkc.r1^2"
* the shs switch and the Cs_sig plate, which the sampling group holds in the signal sample
set shs_group = "onoise_n.xstage.xshs.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xshs.xp.nsg13_hv_pmos^2 + onoise_r.xstage.xcs_sig.r1^2"
* The photodiode's shot noise is signal noise, not read noise.
set diode_group = "onoise_d.xpd.dj^2"

* kT/Cs of each sample, with each Cs from the operating point of its cap_cmim instance
let ktcsignal = 1e6 * sqrt(boltz * $tk / $cs)
let ktcreset = 1e6 * sqrt(boltz * $tk / $csreset)
set ktcsignal = "$&ktcsignal"
set ktcreset = "$&ktcreset"

* voltage across Cs_sig as shs opens, az and pre closed
destroy all
noise v(xstage.sig, xstage.inp) vchk dec 20 $fstart $fstop 1
setplot noise1
let np = 0
let np = length(onoise_spectrum)
if np < 100
  echo noise: the signal sample analysis did not run
  quit 1
end
let f = frequency
let total = onoise_spectrum^2
let pixel = $pixel_group
let sink = $sink_group
let sample = $sample_group
let buffer = $buffer_group
let vref = $vref_group
* the az switches of the other side join the other switches here
let other = $other_group + onoise_n.xstage.xaz_n.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xaz_n.xp.nsg13_hv_pmos^2 + onoise_n.xstage.xaz_n2.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xaz_n2.xp.nsg13_hv_pmos^2
let diode = $diode_group
* The core's share here is its bias generator reaching the sink through vbn_col and vbnc_col,
* because the az switches hold the summing node on the buffer. It also holds the noise of the
* reference current's 100 Mohm source, which feeds that generator.
* The sink bias filter's resistor and capacitor in the stage count here too.
let sinkbias = total - pixel - sink - sample - buffer - vref - other - diode

* Weight with the double-sampling high-pass 2 sin^2(pi f tpair), replaced by its mean above 1/(4 tpair).
* Both Cs sample the same buffer output, so its noise takes the same weight.
let low = f lt 1 / (4 * $tpair)
let weight = low * 2 * sin(pi * f * $tpair)^2 + (1 - low)
let top = f gt $fstop / 10
let last = length(f) - 1
let cum = integ(total * weight)
let ptotal = cum[last]
let cum = integ(total * weight * top)
let ptop = cum[last]
let cum = integ(pixel * weight)
let ppixel = cum[last]
let cum = integ(sink * weight)
let psink = cum[last]
let cum = integ(sinkbias * weight)
let psinkbias = cum[last]
let cum = integ(sample * weight)
let psample = cum[last]
let cum = integ(buffer * weight)
let pbuffer = cum[last]
let cum = integ(vref * weight)
let pvref = cum[last]
let cum = integ(other * weight)
let pother = cum[last]
let cum = integ(diode * weight)
let pdiode = cum[last]
let ok = 0
let ok = (psinkbias gt 0) & (pdiode gt 0) & (psample gt 0) & (ppixel gt 0) & (psink gt 0) & (pbuffer gt 0) & (pvref gt 0) & (pother gt 0) & (ptop lt 0.25 * ptotal) & (ptotal gt 0)
if ok < 1
  echo noise: the signal sample spectrum misses a device group or is not rolled off at $fstop Hz
  quit 1
end

* Each group counts twice, once in each Cs sample.
let pixeluv = 1e6 * sqrt(2 * ppixel)
let sinkuv = 1e6 * sqrt(2 * psink)
let sinkbiasuv = 1e6 * sqrt(2 * psinkbias)
let sampleuv = 1e6 * sqrt(2 * psample)
let buffer1 = 1e6 * sqrt(2 * pbuffer)
let vref1 = 1e6 * sqrt(2 * pvref)
let other1 = 1e6 * sqrt(2 * pother)
let diodeuv = 1e6 * sqrt(2 * pdiode)
set pixeluv = "$&pixeluv"
set sinkuv = "$&sinkuv"
set sinkbiasuv = "$&sinkbiasuv"
set buffer1 = "$&buffer1"
set vref1 = "$&vref1"
set other1 = "$&other1"
echo signal and reset samples: pixel follower $&pixeluv uV, column sink devices $&sinkuv uV, sink bias from the core $&sinkbiasuv uV
echo signal and reset samples: reference buffer and held vlo $&buffer1 uV, vref $&vref1 uV, other switches $&other1 uV
echo signal and reset samples: sampling switches $&sampleuv uV in .noise, counted as kT/Cs
echo signal and reset samples: photodiode shot noise $&diodeuv uV left out

* Cf voltage difference as az and pre open
alterparam state=2
reset
op
let ok = 0
let ok = (abs(v(outp) - v(outn)) lt 0.05) & (abs(v(outp) + v(outn) - 2 * v(vocm)) lt 0.3)
if ok < 1
  echo noise: no valid operating point in the auto-zero state
  quit 1
end
destroy all
noise v(cfdiff) vchk dec 20 $fstart $fstop 1
setplot noise1
let np = 0
let np = length(onoise_spectrum)
if np < 100
  echo noise: the auto-zero analysis did not run
  quit 1
end
let f = frequency
let total = onoise_spectrum^2
let azswitch = $azswitch_group
let buffer = $buffer_group
let vref = $vref_group
let other = $other_group + $pixel_group + $sink_group + $shs_group + $diode_group
* The core's share as az opens holds the OTA, the CMFB, the bias generator and the pre switches.
let core = total - azswitch - buffer - vref - other

* No later sample cancels the Cf sample, so none of its groups takes a weight.
let top = f gt $fstop / 10
let last = length(f) - 1
let cum = integ(total)
let ptotal = cum[last]
let cum = integ(total * top)
let ptop = cum[last]
let cum = integ(azswitch)
let pazswitch = cum[last]
let cum = integ(core)
let pcore = cum[last]
let cum = integ(buffer)
let pbuffer = cum[last]
let cum = integ(vref)
let pvref = cum[last]
let cum = integ(other)
let pother = cum[last]
let ok = 0
let ok = (pcore gt 0) & (pazswitch gt 0) & (pbuffer gt 0) & (pvref gt 0) & (pother gt 0) & (ptop lt 0.25 * ptotal) & (ptotal gt 0)
if ok < 1
  echo noise: the auto-zero spectrum misses a device group or is not rolled off at $fstop Hz
  quit 1
end

* The Cf voltage difference reaches Vod with gain 1, so it is halved to refer it to the column line.
* noise_ktc_cf is the kT/C that the az switches leave on Cf, since the preset replaces the charge left at clr.
let ktccf = 1e6 * sqrt(pazswitch) / 2
let corecf = 1e6 * sqrt(pcore) / 2
let buffer2 = 1e6 * sqrt(pbuffer) / 2
let vref2 = 1e6 * sqrt(pvref) / 2
let other2 = 1e6 * sqrt(pother) / 2
set ktccf = "$&ktccf"
set corecf = "$&corecf"
set buffer2 = "$&buffer2"
set vref2 = "$&vref2"
set other2 = "$&other2"
echo auto-zero opening: az switches $&ktccf uV, drawn core $&corecf uV, reference buffer and held vlo $&buffer2 uV, vref $&vref2 uV, other devices $&other2 uV

* Vod noise in amp
alterparam state=3
reset
op
let ok = 0
let ok = (abs(v(outp) - v(outn)) lt 0.05) & (abs(v(outp) + v(outn) - 2 * v(vocm)) lt 0.3)
if ok < 1
  echo noise: no valid operating point in the amplify state
  quit 1
end
destroy all
noise v(outp, outn) vchk dec 20 $fstart $fstop 1
setplot noise1
let np = 0
let np = length(onoise_spectrum)
if np < 100
  echo noise: the amplify analysis did not run
  quit 1
end
let f = frequency
let total = onoise_spectrum^2
let network = $pixel_group + $sink_group + $sample_group + $buffer_group + $vref_group + $other_group + $diode_group
let network = network + onoise_n.xstage.xaz_n.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xaz_n.xp.nsg13_hv_pmos^2 + onoise_n.xstage.xaz_n2.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xaz_n2.xp.nsg13_hv_pmos^2
* The core's share in amp holds the OTA, the CMFB, the bias generator and the Cf switches.
let core = total - network

* The OTA offset is not stored in az, so nothing cancels its low-frequency noise and amp takes no weight.
let top = f gt $fstop / 10
let last = length(f) - 1
let cum = integ(total)
let ptotal = cum[last]
let cum = integ(total * top)
let ptop = cum[last]
let cum = integ(core)
let pcore = cum[last]
let cum = integ(network)
let pnetwork = cum[last]
let ok = 0
let ok = (pcore gt 0) & (pnetwork gt 0) & (ptop lt 0.25 * ptotal) & (ptotal gt 0)
if ok < 1
  echo noise: the amplify spectrum misses a device group or is not rolled off at $fstop Hz
  quit 1
end
* Vod noise is halved to refer it to the column line.
let otaamp = 1e6 * sqrt(pcore) / 2
let networkamp = 1e6 * sqrt(pnetwork) / 2
set otaamp = "$&otaamp"
set networkamp = "$&networkamp"

* terms by block, then a last check against nan
* A term that failed to compute keeps the sentinel -1.
let terms = vector(12) * 0 - 1
let terms[0] = $ktcsignal
let terms[1] = $ktcreset
let terms[2] = $ktccf
let terms[3] = $pixeluv
let terms[4] = $sinkuv
let terms[5] = $sinkbiasuv
let terms[6] = sqrt($buffer1^2 + $buffer2^2)
let terms[7] = sqrt($vref1^2 + $vref2^2)
let terms[8] = sqrt($other1^2 + $other2^2)
let terms[9] = $corecf
let terms[10] = $otaamp
let terms[11] = $networkamp
let ok = 0
let ok = (vecmin(terms) gt 0) & (vecmax(terms) lt 1e5)
if ok < 1
  echo noise: a term is not a finite positive number
  quit 1
end
let read = sqrt(mean(terms^2) * length(terms))
let ok = 0
let ok = (read gt 0) & (read lt 1e5)
if ok < 1
  echo noise: the total is not a finite positive number
  quit 1
end
let term = terms[0]
echo noise_ktc_signal_uv = $&term
let term = terms[1]
echo noise_ktc_reset_uv = $&term
let term = terms[2]
echo noise_ktc_cf_uv = $&term
let term = terms[3]
echo noise_pixel_follower_uv = $&term
let term = terms[4]
echo noise_sink_devices_uv = $&term
let term = terms[5]
echo noise_sink_bias_uv = $&term
let term = terms[6]
echo noise_ref_buffer_uv = $&term
let term = terms[7]
echo noise_vref_uv = $&term
let term = terms[8]
echo noise_switches_other_uv = $&term
let term = terms[9]
echo noise_core_cf_uv = $&term
let term = terms[10]
echo noise_ota_amp_uv = $&term
let term = terms[11]
echo noise_amp_network_uv = $&term
echo read_noise_uv = $&read
quit 0
.endc
.end
