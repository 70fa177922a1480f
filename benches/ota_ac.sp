* OTA gain and loop phase margins in the amplify phase

* bias from a 10 uA reference with a 10 Mohm source impedance
iref vdd iref 10u
rref vdd iref 10meg
vdd vdd 0 {vdd}

* preset references, so the output range follows the corner's Vpre
xvref vocm vlo vhi vdd 0 vref

* OTA, CMFB and bias
xbias iref vbn vbnc vbpc vtail vcmfb_tail vbn_col vbnc_col vbp vdd 0 bias_gen
xota ginp ginn outp outn gcmfb vtail vbnc vbpc vbn vdd 0 ota
xcmfb outp outn vocm vcmfb vcmfb_tail vbp vdd 0 cmfb

* differential probe at the OTA inputs, common-mode probe in the vcmfb line
vprobep ginp inp dc 0 ac 0
vproben ginn inn dc 0 ac 0 180
iprobep 0 ginp dc 0 ac 0
iproben 0 ginn dc 0 ac 0 180
vprobec gcmfb vcmfb dc 0 ac 0
iprobec 0 gcmfb dc 0 ac 0

* sampling capacitors, column plates shorted as in amp
xcssig inp plate cap_cmim w=36.46u l=36.46u
xcsrst inn plate cap_cmim w=36.46u l=36.46u
* feedback capacitors, 0.97 pF with the perimeter term
xcfa outn inp cap_cmim w=25.36u l=25.36u
xcfb outp inn cap_cmim w=25.36u l=25.36u

* next stage and estimated wiring
cloadp outp 0 0.5p
cloadn outn 0 0.5p
xwinp inp 0 cparasitic c=6f
xwinn inn 0 cparasitic c=6f
xwoutp outp 0 cparasitic c=12f
xwoutn outn 0 cparasitic c=12f

* DC point only: 1 Gohm feedback through a differential offset sets Vod
* The offset is split so that the input common mode stays at vocm. Above about
* 1e11 the feedback is as weak as gmin and the operating point fails at ss.
voffa outn offa dc 0
voffb outp offb dc 0
rdca offa inp 1e9
rdcb offb inn 1e9
rplate plate vocm 1e9

.control
set num_threads=1

let points = 7
let gains = vector(7)
let pmdiff = vector(7)
let pmcm = vector(7)
let lowa = vector(7)
let lowb = vector(7)
let k = 0

* output range of the corner: -Vpre to 2.0 V - Vpre, plus 0.1 V each side for a 3 sigma offset
op
set pfirst = $curplot
setplot const
let vpre = {$pfirst}.vhi - {$pfirst}.vlo
let vodlow = -vpre - 0.1
let vodhigh = 2.0 - vpre + 0.1
echo ota_ac: Vpre $&vpre V, Vod swept from $&vodlow to $&vodhigh V
while k < points
  let vodset = vodlow + (vodhigh - vodlow) * k / (points - 1)
  let halfneg = -vodset / 2
  let halfpos = vodset / 2
  alter voffa dc = $&halfneg
  alter voffb dc = $&halfpos
  op
  let vodop = v(outp) - v(outn)
  let cmop = (v(outp) + v(outn)) / 2
  let vsrc = v(vdd)
  let heada = vsrc - max(v(xota.an), v(xota.ap))
  let headb = min(v(xota.bn), v(xota.bp))
  let nodea = (v(xota.an) + v(xota.ap)) / 2
  let nodeb = (v(xota.bn) + v(xota.bp)) / 2
  set pop = $curplot

  * reject an operating point that missed its Vod
  if abs(vodop - vodset) > 0.02
    echo ota_ac: operating point missed Vod = $&vodset V
    quit 1
  end

  * differential voltage injection
  alter vprobep acmag = 0.5
  alter vproben acmag = 0.5
  ac dec 20 1 10g
  let vx = v(ginp) - v(ginn)
  let vy = v(inp) - v(inn)
  let od = v(outp) - v(outn)
  let tvd = -vy / vx
  let aota = od / vx
  set pvd = $curplot
  alter vprobep acmag = 0
  alter vproben acmag = 0

  * differential current injection
  alter iprobep acmag = 0.5
  alter iproben acmag = 0.5
  ac dec 20 1 10g
  let iy = i(vprobep) - i(vproben)
  let tid = iy / (1 - iy)
  set pid = $curplot
  alter iprobep acmag = 0
  alter iproben acmag = 0

  * common-mode voltage injection
  alter vprobec acmag = 1
  ac dec 20 1 10g
  let tvc = -v(vcmfb) / v(gcmfb)
  set pvc = $curplot
  alter vprobec acmag = 0

  * common-mode current injection
  alter iprobec acmag = 1
  ac dec 20 1 10g
  let iyc = i(vprobec)
  let tic = iyc / (1 - iyc)
  alter iprobec acmag = 0

  * combine the two injections of each loop
  let tvd = {$pvd}.tvd
  let tid = {$pid}.tid
  let tvc = {$pvc}.tvc
  let aota = {$pvd}.aota
  let vodop = {$pop}.vodop
  let cmop = {$pop}.cmop
  let nodea = {$pop}.nodea
  let nodeb = {$pop}.nodeb
  let heada = {$pop}.heada
  let headb = {$pop}.headb
  let tdm = (tvd * tid - 1) / (tvd + tid + 2)
  let tcm = (tvc * tic - 1) / (tvc + tic + 2)
  let tdmmag = mag(tdm)
  let tcmmag = mag(tcm)
  * Wrap each loop phase into (-360, 0] degrees, so that the margin does not carry
  * the turns that the low-frequency DC paths add, and a positive loop fails
  let tdmph = 180 / pi * ph(tdm)
  let tcmph = 180 / pi * ph(tcm)
  let tdmph = tdmph - 360 * (tdmph gt 0)
  let tcmph = tcmph - 360 * (tcmph gt 0)
  let adb = db(aota)

  * measure, with a sentinel that a failed measure leaves in place
  let gdb = -1e9
  let phd = -1e9
  let phc = -1e9
  meas ac gdb find adb at=1
  meas ac phd find tdmph when tdmmag=1
  meas ac phc find tcmph when tcmmag=1
  if gdb < -1e8 | phd < -1e8 | phc < -1e8
    echo ota_ac: a measure failed at Vod = $&vodset
    quit 1
  end
  let gains[k] = gdb
  let pmdiff[k] = 180 + phd
  let pmcm[k] = 180 + phc
  let lowa[k] = heada
  let lowb[k] = headb
  echo Vod $&vodop V, output common mode $&cmop V, A $&nodea V, B $&nodeb V: gain $&gdb dB, differential phase $&phd deg, common-mode phase $&phc deg
  let k = k + 1
end

let gmin = vecmin(gains)
let pdmin = vecmin(pmdiff)
let pcmin = vecmin(pmcm)
let amin = vecmin(lowa)
let bmin = vecmin(lowb)
echo vod_low_v = $&vodlow
echo vod_high_v = $&vodhigh
echo node_a_drop_min_v = $&amin
echo node_b_min_v = $&bmin
echo gain_db = $&gmin
echo pm_diff_deg = $&pdmin
echo pm_cm_deg = $&pcmin
.endc
.end
