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
xsink col vbn_col vbnc_col 0 col_sink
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
* Integrate from 1 kHz, where the 1 Gohm DC paths are open, to 1 GHz, because the switch gates move in about 1 ns.
* The small switch nodes keep about a tenth of a sample's power in the top decade, so a run stops above a quarter.
set fstart = 1e3
set fstop = 1e9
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
let cref = @c.xchkc.c1[capacitance]
let col = v(col)
let ok = 0
let ok = (tk gt 200) & (tk lt 400) & (cs gt 1e-12) & (cs lt 4e-12) & (cref gt 0.5e-12) & (cref lt 2e-12)
if ok < 1
  echo noise: temperature or capacitance out of range
  quit 1
end
set tk = "$&tk"
set cs = "$&cs"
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

* noise_ktc_cs is kT/Cs of the two samples, with Cs from the operating point of its cap_cmim instance.
let ktc = 1e6 * sqrt(2 * boltz * $tk / $cs)
set ktc = "$&ktc"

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

* group the device spectra
let follower = onoise_n.xpix.xsf.nsg13_hv_nmos^2 + onoise_n.xpix.xsel.nsg13_hv_nmos^2 + onoise_n.xpix.xrst.nsg13_hv_pmos^2 + onoise_n.xsink.xm1.nsg13_hv_nmos^2 + onoise_n.xsink.xm2.nsg13_hv_nmos^2 + onoise_r.xcarray.r1^2
* The devices of the drawn core keep no names after extraction, so its bias
* generator counts with the rest, as the sampling reference does.
* The az gates join the Cs top plate to the buffer, so they count as sampling switches.
let switch = onoise_n.xstage.xshs.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xshs.xp.nsg13_hv_pmos^2 + onoise_r.xstage.xcs_sig.r1^2 + onoise_n.xstage.xaz_p.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xaz_p.xp.nsg13_hv_pmos^2 + onoise_n.xstage.xaz_p2.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xaz_p2.xp.nsg13_hv_pmos^2
let buffer = onoise_n.xstage.xref.xmf.nsg13_hv_pmos^2 + onoise_n.xstage.xref.xmsrc.nsg13_hv_pmos^2 + onoise_n.xstage.xref.xmref.nsg13_hv_pmos^2 + onoise_n.xstage.xref.xrref.nr1^2 + onoise_r.xstage.xref.xcd.r1^2
* The photodiode's shot noise is signal noise, not read noise.
let diode = onoise_d.xpd.dj^2
let rest = total - follower - switch - diode

* Weight with the double-sampling high-pass 2 sin^2(pi f tpair), replaced by its mean above 1/(4 tpair).
* Both Cs sample the same buffer output, so its noise takes the same weight.
let low = f lt 1 / (4 * $tpair)
let weight = low * 2 * sin(pi * f * $tpair)^2 + (1 - low)
let top = f gt $fstop / 10
let cumtotal = integ(total * weight)
let cumtop = integ(total * weight * top)
let cumpixel = integ(follower * weight)
let cumswitch = integ(switch * weight)
let cumdiode = integ(diode * weight)
let cumrest = integ(rest * weight)
let cumbuffer = integ(buffer * weight)
let last = length(f) - 1
let ptotal = cumtotal[last]
let ptop = cumtop[last]
let ppixel = cumpixel[last]
let pswitch = cumswitch[last]
let pdiode = cumdiode[last]
let prest = cumrest[last]
let pbuffer = cumbuffer[last]
let ok = 0
let ok = (prest ge 0) & (pdiode ge 0) & (pswitch gt 0) & (ppixel gt 0) & (pbuffer gt 0) & (ptop lt 0.25 * ptotal) & (ptotal gt 0)
if ok < 1
  echo noise: the signal sample spectrum misses a device group or is not rolled off at $fstop Hz
  quit 1
end

* noise_pixel is the follower and the sink at the column line, in two samples.
let pixel = 1e6 * sqrt(2 * ppixel)
let switchuv = 1e6 * sqrt(2 * pswitch)
let diodeuv = 1e6 * sqrt(2 * pdiode)
* The reference buffer's noise and that of the core's bias are part of the rest, and so of noise_az.
let azsample = 1e6 * sqrt(2 * prest)
let bufferuv = 1e6 * sqrt(2 * pbuffer)
set pixel = "$&pixel"
set azsample = "$&azsample"
echo signal and reset samples: follower and sink $&pixel uV
echo signal and reset samples: sampling switches $&switchuv uV against $ktc uV from kT/Cs
echo signal and reset samples: photodiode shot noise $&diodeuv uV left out
echo signal and reset samples: reference buffer, core bias and the rest $&azsample uV of which the buffer $&bufferuv uV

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
let reference = onoise_n.xvref.xr1.nr1^2 + onoise_n.xvref.xr2.nr1^2 + onoise_n.xvref.xr3.nr1^2 + onoise_n.xvref.xr4.nr1^2 + onoise_r.xvref.xcd_hi.r1^2 + onoise_r.xvref.xcd_cm.r1^2 + onoise_r.xvref.xcd_lo.r1^2
let switchaz = onoise_n.xstage.xaz_p.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xaz_p.xp.nsg13_hv_pmos^2 + onoise_n.xstage.xaz_n.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xaz_n.xp.nsg13_hv_pmos^2
let switchaz = switchaz + onoise_n.xstage.xaz_p2.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xaz_p2.xp.nsg13_hv_pmos^2 + onoise_n.xstage.xaz_n2.xn.nsg13_hv_nmos^2 + onoise_n.xstage.xaz_n2.xp.nsg13_hv_pmos^2
* The pre, code and pull-down switches of Cf lie in the drawn core and count with the rest.
let switch = switchaz
let rest = total - reference - switch
let top = f gt $fstop / 10
let cumtotal = integ(total)
let cumtop = integ(total * top)
* No later sample cancels the Cf sample, so none of its groups takes a weight.
let cumreference = integ(reference)
let cumswitch = integ(switch)
let cumrest = integ(rest)
let last = length(f) - 1
let ptotal = cumtotal[last]
let ptop = cumtop[last]
let preference = cumreference[last]
let pswitch = cumswitch[last]
let prest = cumrest[last]
let ok = 0
let ok = (prest ge 0) & (preference gt 0) & (pswitch gt 0) & (ptop lt 0.25 * ptotal) & (ptotal gt 0)
if ok < 1
  echo noise: the auto-zero spectrum misses a device group or is not rolled off at $fstop Hz
  quit 1
end

* The Cf voltage difference reaches Vod with gain 1, so it is halved to refer it to the column line.
* noise_vref is the vref taps' share of that sample.
let vrefuv = 1e6 * sqrt(preference) / 2
* noise_cf_clear is the kT/C that the az switches leave on Cf, since the preset replaces the charge left at clr.
* The pre switches of the drawn core count in noise_az.
let cfclear = 1e6 * sqrt(pswitch) / 2
let azopen = 1e6 * sqrt(prest) / 2
set vrefuv = "$&vrefuv"
set cfclear = "$&cfclear"
set azopen = "$&azopen"
echo auto-zero opening: vref $&vrefuv uV and az switches $&cfclear uV and buffer, core and the rest $&azopen uV

* noise_az is the sampling reference noise in both Cs samples, which refers 1:1, and the rest of the Cf sample, which refers at Cf/Cs.
let parts = vector(2) * 0 - 1
let parts[0] = $azsample
let parts[1] = $azopen
let ok = 0
let ok = (vecmin(parts) gt 0) & (vecmax(parts) lt 1e5)
if ok < 1
  echo noise: an OTA sample is not a finite positive number
  quit 1
end
let az = sqrt(parts[0]^2 + parts[1]^2)
set az = "$&az"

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
let top = f gt $fstop / 10
let cumtotal = integ(total)
let cumtop = integ(total * top)
* The OTA offset is not stored in az, so nothing cancels its low-frequency noise and amp takes no weight.
let cumamp = integ(total)
let last = length(f) - 1
let ptotal = cumtotal[last]
let ptop = cumtop[last]
let pamp = cumamp[last]
let ok = 0
let ok = (pamp gt 0) & (ptop lt 0.25 * ptotal) & (ptotal gt 0)
if ok < 1
  echo noise: the amplify spectrum misses a device group or is not rolled off at $fstop Hz
  quit 1
end
* noise_amp is the Vod noise of the whole amp network, halved to refer it to the column line.
let ampuv = 1e6 * sqrt(pamp) / 2
set ampuv = "$&ampuv"

* total and a last check against nan
* A term that failed to compute keeps the sentinel -1.
let terms = vector(6) * 0 - 1
let terms[0] = $ktc
let terms[1] = $az
let terms[2] = $ampuv
let terms[3] = $pixel
let terms[4] = $vrefuv
let terms[5] = $cfclear
let ok = 0
let ok = (vecmin(terms) gt 0) & (vecmax(terms) lt 1e5)
if ok < 1
  echo noise: a term is not a finite positive number
  quit 1
end
let read = sqrt(terms[0]^2 + terms[1]^2 + terms[2]^2 + terms[3]^2 + terms[4]^2 + terms[5]^2)
let ok = 0
let ok = (read gt 0) & (read lt 1e5)
if ok < 1
  echo noise: the total is not a finite positive number
  quit 1
end
echo noise_ktc_cs_uv = $ktc
echo noise_az_uv = $az
echo noise_amp_uv = $ampuv
echo noise_pixel_uv = $pixel
echo noise_vref_uv = $vrefuv
echo noise_cf_clear_uv = $cfclear
echo read_noise_uv = $&read
quit 0
.endc
.end
