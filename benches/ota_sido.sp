* ota_sido block testbench: gm, noise, output resistance and IM3
* ----------------------------------------------------------------------------
* ota_sido.sp
* Block testbench of the x-stage transconductor
* ----------------------------------------------------------------------------

* ibias per stage at tt: L2 gmx 33 uS, and 33.3 uS for each of the six
* copies that make the 200 uS gmx of L1 and L3. IM3 tones are the in-filter
* swings, 70 mV peak across L2 gmx and 35 mV across L1 and L3 gmx. vdsb is
* the smallest drain-source voltage of pair B.
.param iscale = 1
.param ib     = 1u
.param vcm    = {0.55*vdd}
.param amp    = 35m

* supply and references
vsup   vdd  0    {vdd}
vref   cm   0    {vcm}

* two-tone input, ac 1 for gm and noise
vtone1 in   mid  dc 0 ac 1 sin(0 {amp} 0.95meg)
vtone2 mid  cm   sin(0 {amp} 1.05meg)

* gm, phase and IM3 with both outputs held at VCM
ib1    vdd  bias1 {ib*iscale}
x1     in   cm   outp1 outn1 bias1 vdd 0  ota_sido
voutp1 outp1 cm  0
voutn1 outn1 cm  0

* noise of outp into a noiseless 1 kOhm load
ib2    vdd  bias2 {ib*iscale}
x2     in   cm   outp2 outn2 bias2 vdd 0  ota_sido
rloadp outp2 cm  1k noisy=0
rloadn outn2 cm  1k noisy=0

* output resistance of outp, input at VCM
ib3    vdd  bias3 {ib*iscale}
x3     cm   cm   outp3 outn3 bias3 vdd 0  ota_sido
voutp3 outp3 cm  dc 0 ac 1
voutn3 outn3 cm  0

.control

* ----------------------------------------------------------------------------
* Small-signal figures at each stage point
* ----------------------------------------------------------------------------

set names  = ( l2 l1 )
set points = ( 1.667u 1.694u )
set k = 1

foreach stage $names
  alterparam ib = $points[$k]
  reset

  op
  let supply_ua = -i(vsup) * 1e6 / 3
  echo "supply_{$stage}_ua = $&supply_ua"
  let vdsb_mv = min(min(v(x1.nlp), v(x1.nrp)), min(v(x1.nln), v(x1.nrn))) - v(x1.sb)
  let vdsb_mv = vdsb_mv * 1e3
  echo "vdsb_{$stage}_mv = $&vdsb_mv"

  ac lin 1 1meg 1meg
  let gmp_us = mag(voutp1#branch) * 1e6
  let gmn_us = mag(voutn1#branch) * 1e6
  let phasep_mrad = ph(voutp1#branch) * 1e3
  let phasen_mrad = (ph(-voutn1#branch)) * 1e3
  let rout_mohm = 1 / real(-voutp3#branch) / 1e6
  echo "gmp_{$stage}_us = $&gmp_us"
  echo "gmn_{$stage}_us = $&gmn_us"
  echo "phasep_{$stage}_mrad = $&phasep_mrad"
  echo "phasen_{$stage}_mrad = $&phasen_mrad"
  echo "rout_{$stage}_mohm = $&rout_mohm"

  noise v(outp2) vtone1 lin 151 0.5meg 2meg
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

set tones = ( 35m 17.5m )
set k = 1

foreach stage $names
  alterparam ib = $points[$k]
  alterparam amp = $tones[$k]
  reset

  tran 2.5n 25u 5u 2.5n
  linearize voutp1#branch
  let record = voutp1#branch[0,7999]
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
