* ota_diso block testbench: gm, noise, output resistance and IM3
* ----------------------------------------------------------------------------
* ota_diso.sp
* Block testbench of the z-stage transconductor
* ----------------------------------------------------------------------------

* ibias per stage at tt: Gs, Gl and each of the four L1 and L3 gmz copies
* 100 uS, Gin 120 uS, L2 gmz 150 uS. iscale moves them all, as a bias tree
* would. vdsb is the smaller drain-source voltage of pair B.
.param iscale = 1
.param ib     = 1u
.param vcm    = {0.55*vdd}
.param amp    = 29m

* supply and references
vsup   vdd  0    {vdd}
vref   cm   0    {vcm}

* two-tone input, ac 1 for gm and noise
vtone1 inp  mid  dc 0 ac 1 sin(0 {amp} 0.95meg)
vtone2 mid  cm   sin(0 {amp} 1.05meg)

* gm, phase and IM3 with the output held at VCM
ib1    vdd  bias1 {ib*iscale}
x1     inp  cm   out1 bias1 vdd 0  ota_diso
vout1  out1 cm   0

* noise into a noiseless 1 kOhm load
ib2    vdd  bias2 {ib*iscale}
x2     inp  cm   out2 bias2 vdd 0  ota_diso
rload  out2 cm   1k noisy=0

* output resistance, inputs at VCM
ib3    vdd  bias3 {ib*iscale}
x3     cm   cm   out3 bias3 vdd 0  ota_diso
vout3  out3 cm   dc 0 ac 1

.control

* ----------------------------------------------------------------------------
* Small-signal figures at each stage point
* ----------------------------------------------------------------------------

set names  = ( gs gin l2 )
set points = ( 1.877u 2.53u 3.81u )
set k = 1

foreach stage $names
  alterparam ib = $points[$k]
  reset

  op
  let supply_ua = -i(vsup) * 1e6 / 3
  echo "supply_{$stage}_ua = $&supply_ua"
  let vdsb_mv = min(v(x1.nl), v(x1.nr)) - v(x1.sb)
  let vdsb_mv = vdsb_mv * 1e3
  echo "vdsb_{$stage}_mv = $&vdsb_mv"

  ac lin 1 1meg 1meg
  let gm_us = mag(vout1#branch) * 1e6
  let phase_mrad = ph(vout1#branch) * 1e3
  let rout_mohm = 1 / real(-vout3#branch) / 1e6
  echo "gm_{$stage}_us = $&gm_us"
  echo "phase_{$stage}_mrad = $&phase_mrad"
  echo "rout_{$stage}_mohm = $&rout_mohm"

  noise v(out2) vtone1 lin 151 0.5meg 2meg
  setplot previous
  let density = inoise_spectrum
  let density_1m = density[50] * 1e9
  let power = density * density
  let total = 0
  let n = 0
  while n < 150
    let total = total + 0.5 * (power[n] + power[n + 1]) * 1e4
    let n = n + 1
  end
  let noise_uvrms = sqrt(total) * 1e6
  echo "noise_{$stage}_nv = $&density_1m"
  echo "noise_{$stage}_uvrms = $&noise_uvrms"

  let next = $k + 1
  set k = $&next
end

* ----------------------------------------------------------------------------
* IM3 with two tones, 5 us settling and a 20 us coherent record
* ----------------------------------------------------------------------------

set names  = ( l2 gs )
set points = ( 3.81u 1.877u )
set tones  = ( 29m 12.5m )
set k = 1

foreach stage $names
  alterparam ib = $points[$k]
  alterparam amp = $tones[$k]
  reset

  tran 2.5n 25u 5u 2.5n
  linearize vout1#branch
  let record = vout1#branch[0,7999]
  let t = time[0,7999]
  let a085 = 2 * sqrt(mean(record * cos(2 * pi * 0.85e6 * t))^2 + mean(record * sin(2 * pi * 0.85e6 * t))^2)
  let a095 = 2 * sqrt(mean(record * cos(2 * pi * 0.95e6 * t))^2 + mean(record * sin(2 * pi * 0.95e6 * t))^2)
  let a105 = 2 * sqrt(mean(record * cos(2 * pi * 1.05e6 * t))^2 + mean(record * sin(2 * pi * 1.05e6 * t))^2)
  let a115 = 2 * sqrt(mean(record * cos(2 * pi * 1.15e6 * t))^2 + mean(record * sin(2 * pi * 1.15e6 * t))^2)
  let im3_dbc = 20 * log10(max(a085, a115) / (0.5 * (a095 + a105)))
  echo "im3_{$stage}_dbc = $&im3_dbc"

  let next = $k + 1
  set k = $&next
end

.endc

.end
