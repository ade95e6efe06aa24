bias_trim trim span, tree currents and output headroom
* ----------------------------------------------------------------------------
* bias_trim.sp
* Trim span, tree currents and headroom of bias_trim
* ----------------------------------------------------------------------------

.param code=8 lift=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* ----------------------------------------------------------------------------
* Supply, common mode and trim pins
* ----------------------------------------------------------------------------

vdd    vdd    0  {vdd}
vdda   vdda   0  {vdd}
vcm    vcm    0  {0.55*vdd}
vin    ac_in  vcm dc 0 ac 1
vtrim0 drive0 0  {vdd*bit0}
vtrim1 drive1 0  {vdd*bit1}
vtrim2 drive2 0  {vdd*bit2}
vtrim3 drive3 0  {vdd*bit3}
rtrim0 drive0 trim0 10k
rtrim1 drive1 trim1 10k
rtrim2 drive2 trim2 10k
rtrim3 drive3 trim3 10k

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

xcore iout vdd 0 bias_core
viref iout iin 0
xtrim iin trim3 trim2 trim1 trim0 ib_vcm ib_gin ib_gs ib_gl ib_l1z ib_l1x ib_l2z ib_l2x
+ ib_l3z ib_l3x ib_buf vdd 0 bias_trim

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* Each output drives the bias pins it drives in the filter. Its sense source
* holds it {lift} above them for the headroom test.
vs_gin ib_gin b_gin {lift}
vs_gs  ib_gs  b_gs  {lift}
vs_gl  ib_gl  b_gl  {lift}
vs_l1z ib_l1z b_l1z {lift}
vs_l1x ib_l1x b_l1x {lift}
vs_l2z ib_l2z b_l2z {lift}
vs_l2x ib_l2x b_l2x {lift}
vs_l3z ib_l3z b_l3z {lift}
vs_l3x ib_l3x b_l3x {lift}
vs_buf ib_buf b_buf {lift}

* The stages that set f0 are the cells themselves, on their own supply so
* that i(vdd) is the tree's alone. The others are replicas of their bias
* diodes (units of 2.5/2 in ota_diso, 0.75/2 in ota_sido), since a diode is
* all the DC load that an ibias pin presents.
.param units=6 dw=2.5 dl=2 xw=0.75 xl=2

* terminations, Gin as two ota_diso
xdgin b_gin b_gin 0 0 sky130_fd_pr__nfet_01v8_lvt W={2*units*dw} L={dl} nf={2*units}
xdgs  b_gs  b_gs  0 0 sky130_fd_pr__nfet_01v8_lvt W={units*dw} L={dl} nf={units}
xdgl  b_gl  b_gl  0 0 sky130_fd_pr__nfet_01v8_lvt W={units*dw} L={dl} nf={units}

* L1, one of the four gmz and one of the six gmx copies measured
xl1z  ac_in vcm z1 b_l1z vdda 0 ota_diso
xdl1z b_l1z b_l1z 0 0 sky130_fd_pr__nfet_01v8_lvt W={3*units*dw} L={dl} nf={3*units}
xl1x  ac_in vcm x1p x1n b_l1x vdda 0 ota_sido
xdl1x b_l1x b_l1x 0 0 sky130_fd_pr__nfet_01v8_lvt W={5*units*xw} L={xl} nf={5*units}
vz1   z1  vcm 0
vx1p  x1p vcm 0
vx1n  x1n vcm 0

* L2, measured
xl2z  ac_in vcm z2 b_l2z vdda 0 ota_diso
xl2x  ac_in vcm x2p x2n b_l2x vdda 0 ota_sido
vz2   z2  vcm 0
vx2p  x2p vcm 0
vx2n  x2n vcm 0

* L3
xdl3z b_l3z b_l3z 0 0 sky130_fd_pr__nfet_01v8_lvt W={4*units*dw} L={dl} nf={4*units}
xdl3x b_l3x b_l3x 0 0 sky130_fd_pr__nfet_01v8_lvt W={6*units*xw} L={xl} nf={6*units}

* output buffer
xbuf  vcm out b_buf vdda 0 buffer

* VCM replica, four 0.75/1 units of nfet_01v8
vs_vcm ib_vcm b_vcm 0
xdvcm  b_vcm b_vcm 0 0 sky130_fd_pr__nfet_01v8 W=3 L=1 nf=4

.nodeset v(xcore.ngate)=0.5 v(xcore.pgate)={vdd-0.7}

.control
set num_threads=1
setplot const
let f0 = vector(16)
let gm_l1z = vector(16)
let gm_l1x = vector(16)
let gm_l2z = vector(16)
let gm_l2x = vector(16)
let current = vector(16)
let base = vector(10)
let lifted = vector(10)
let supply = vector(2)
let unit = vector(10)
let ratio = vector(10)
let loss = vector(10)

* ----------------------------------------------------------------------------
* Tree at the corner, middle and top codes
* ----------------------------------------------------------------------------

foreach c 8 15
  alterparam code=$c
  reset
  op
  let tree = i(vs_gin) + i(vs_gs) + i(vs_gl) + i(vs_l1z) + i(vs_l1x) + i(vs_l2z) + i(vs_l2x) + i(vs_l3z) + i(vs_l3x) + i(vs_buf) + i(vs_vcm)
  let value = (-i(vdd) - tree)*1e6
  echo "bias_supply_ua_$c = $&value"
  let value = tree*1e6
  echo "tree_out_ua_$c = $&value"
  let value = i(viref)*1e6
  echo "iref_ua_$c = $&value"
  foreach out gin gs gl l1z l1x l2z l2x l3z l3x buf
    let value = i(vs_$out)*1e6
    echo "ib_{$out}_ua_$c = $&value"
  end
end

* Current of one copy in each output against that of ib_l1z, code 8, with
* the copies as drawn in bias_trim
alterparam code=8
reset
op
let const.unit[0] = i(vs_gin)/48
let const.unit[1] = i(vs_gs)/21
let const.unit[2] = i(vs_gl)/15
let const.unit[3] = i(vs_l1z)/59
let const.unit[4] = i(vs_l1x)/80
let const.unit[5] = i(vs_l2z)/30
let const.unit[6] = i(vs_l2x)/13
let const.unit[7] = i(vs_l3z)/59
let const.unit[8] = i(vs_l3x)/80
let const.unit[9] = i(vs_buf)/34
setplot const
let ratio = abs(unit/unit[3] - 1)*100
let tree_ratio_error_pct = vecmax(ratio)
echo "tree_ratio_error_pct = $&tree_ratio_error_pct"

* ----------------------------------------------------------------------------
* Headroom at the top code
* ----------------------------------------------------------------------------

* worst current loss of an output held 0.1 V above its load
alterparam code=15
alterparam lift=0
reset
op
let const.base[0] = i(vs_gin)
let const.base[1] = i(vs_gs)
let const.base[2] = i(vs_gl)
let const.base[3] = i(vs_l1z)
let const.base[4] = i(vs_l1x)
let const.base[5] = i(vs_l2z)
let const.base[6] = i(vs_l2x)
let const.base[7] = i(vs_l3z)
let const.base[8] = i(vs_l3x)
let const.base[9] = i(vs_buf)
alterparam lift=0.1
reset
op
let const.lifted[0] = i(vs_gin)
let const.lifted[1] = i(vs_gs)
let const.lifted[2] = i(vs_gl)
let const.lifted[3] = i(vs_l1z)
let const.lifted[4] = i(vs_l1x)
let const.lifted[5] = i(vs_l2z)
let const.lifted[6] = i(vs_l2x)
let const.lifted[7] = i(vs_l3z)
let const.lifted[8] = i(vs_l3x)
let const.lifted[9] = i(vs_buf)
setplot const
let loss = (base - lifted)/base*100
let headroom_loss_pct = vecmax(loss)
echo "headroom_loss_pct = $&headroom_loss_pct"

* ----------------------------------------------------------------------------
* Supply shift at the middle code
* ----------------------------------------------------------------------------

alterparam lift=0
alterparam code=8
alterparam vdd=1.62
reset
op
let const.supply[0] = i(vs_l1z)
alterparam vdd=1.98
reset
op
let const.supply[1] = i(vs_l1z)
setplot const
let supply_shift_pct = (supply[1]/supply[0] - 1)*100
echo "supply_shift_pct = $&supply_shift_pct"

* ----------------------------------------------------------------------------
* Every code at 27 C and 1.8 V
* ----------------------------------------------------------------------------

* The trim is searched at 27 C and 1.8 V on the corner's process and
* passives, so the span is taken there. f0 goes as the root of gmz gmx in
* each inductor; the proxy is the geometric mean of L1's and L2's stages.
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  alterparam vdd=1.8
  reset
  option temp=27
  op
  let const.current[$c] = i(vs_l1z)
  ac lin 1 1e3 1e3
  let const.gm_l1z[$c] = mag(i(vz1))
  let const.gm_l1x[$c] = (mag(i(vx1p)) + mag(i(vx1n)))/2
  let const.gm_l2z[$c] = mag(i(vz2))
  let const.gm_l2x[$c] = (mag(i(vx2p)) + mag(i(vx2n)))/2
  setplot const
  let const.f0[$c] = (gm_l1z[$c]*gm_l1x[$c]*gm_l2z[$c]*gm_l2x[$c])^0.25
end

setplot const
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = f0[$c]/f0[8]
  echo "f0_rel_$c = $&value"
  let value = current[$c]*1e6
  echo "ib_l1z_27c_ua_$c = $&value"
end
foreach out l1z l1x l2z l2x
  let value = gm_{$out}[8]*1e6
  echo "gm_{$out}_us_27c = $&value"
end

let step = vector(15)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let next = $c + 1
  let step[$c] = (f0[next]/f0[$c] - 1)*100
end
let trim_step_max_pct = vecmax(step)
let trim_step_min_pct = vecmin(step)
let trim_f0_span = f0[15]/f0[0]
let trim_current_span = current[15]/current[0]
let trim_gm_exponent = ln(trim_f0_span)/ln(trim_current_span)
let trim_f0_low = f0[0]/f0[8]
let trim_f0_high = f0[15]/f0[8]
echo "trim_step_max_pct = $&trim_step_max_pct"
echo "trim_step_min_pct = $&trim_step_min_pct"
echo "trim_f0_span = $&trim_f0_span"
echo "trim_f0_low = $&trim_f0_low"
echo "trim_f0_high = $&trim_f0_high"
echo "trim_current_span = $&trim_current_span"
echo "trim_gm_exponent = $&trim_gm_exponent"
.endc

.end
