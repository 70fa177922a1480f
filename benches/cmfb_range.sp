* CMFB range over the differential output swing

* bias from a 10 uA reference with a 10 Mohm source impedance
iref vdd iref 10u
rref vdd iref 10meg
vdd vdd 0 {vdd}

* preset references, so the output range follows the corner's Vpre
xvref vocm vlo vhi vdd 0 vref

* OTA, CMFB and bias, common-mode probe in the vcmfb line
xbias iref vbn vbnc vbpc vtail vcmfb_tail vbn_col vbnc_col vbp vdd 0 bias_gen
xota inp inn outp outn gcmfb vtail vbnc vbpc vbn vdd 0 ota
xcmfb outp outn vocm vcmfb vcmfb_tail vbp vdd 0 cmfb
vprobec gcmfb vcmfb dc 0 ac 1

* amplify-phase capacitors and load
xcssig inp plate cap_cmim w=36.46u l=36.46u
xcsrst inn plate cap_cmim w=36.46u l=36.46u
xcfa outn inp cap_cmim w=25.36u l=25.36u
xcfb outp inn cap_cmim w=25.36u l=25.36u
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* DC point: 1 Gohm feedback through a split differential offset sets Vod
voffa outn offa dc 0
voffb outp offb dc 0
rdca offa inp 1e9
rdcb offb inn 1e9
rplate plate vocm 1e9

.control
set num_threads=1
let points = 23
let gains = vector(23)
let margins = vector(23)
let k = 0

* output range of the corner: -Vpre to 2.0 V - Vpre, plus 0.1 V each side for a 3 sigma offset
op
set pfirst = $curplot
setplot const
let vpre = {$pfirst}.vhi - {$pfirst}.vlo
let vodlow = -vpre - 0.1
let vodhigh = 2.0 - vpre + 0.1
echo cmfb_range: Vod swept from $&vodlow to $&vodhigh V

while k < points
  let vodset = vodlow + (vodhigh - vodlow) * k / (points - 1)
  let halfneg = -vodset / 2
  let halfpos = vodset / 2
  alter voffa dc = $&halfneg
  alter voffb dc = $&halfpos
  op
  let vodop = v(outp) - v(outn)
  let cmop = (v(outp) + v(outn)) / 2
  if abs(vodop - vodset) > 0.02
    echo cmfb_range: operating point missed Vod = $&vodset V
    quit 1
  end

  * saturation margin of the four CMFB tail devices
  let m18 = @n.xcmfb.xm18.nsg13_hv_nmos[vds] - @n.xcmfb.xm18.nsg13_hv_nmos[vdss]
  let m19 = @n.xcmfb.xm19.nsg13_hv_nmos[vds] - @n.xcmfb.xm19.nsg13_hv_nmos[vdss]
  let m20 = @n.xcmfb.xm20.nsg13_hv_nmos[vds] - @n.xcmfb.xm20.nsg13_hv_nmos[vdss]
  let m21 = @n.xcmfb.xm21.nsg13_hv_nmos[vds] - @n.xcmfb.xm21.nsg13_hv_nmos[vdss]
  let tailmin = min(min(m18, m19), min(m20, m21))
  set pop = $curplot

  * CM loop gain at 10 Hz, well below the output pole
  ac lin 1 10 10
  let tcm = -v(vcmfb) / v(gcmfb)
  let tcmdb = db(tcm)
  let cmop = {$pop}.cmop
  let vodop = {$pop}.vodop
  let tailmin = {$pop}.tailmin
  let gains[k] = tcmdb
  let margins[k] = tailmin
  echo Vod $&vodop V: sensed common mode $&cmop V, CM loop gain $&tcmdb dB, tail margin $&tailmin V
  let k = k + 1
end

let gmin = vecmin(gains)
let mmin = vecmin(margins)
echo vod_low_v = $&vodlow
echo vod_high_v = $&vodhigh
echo cm_gain_min_db = $&gmin
echo tail_margin_min_v = $&mmin
.endc
.end
