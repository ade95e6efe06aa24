bias_trim trim steps and tree currents
* ----------------------------------------------------------------------------
* bias_trim.sp
* Trim steps, span and output headroom of bias_trim
* ----------------------------------------------------------------------------

.param code=8 vhead=0.75
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* ----------------------------------------------------------------------------
* Supply and trim pins
* ----------------------------------------------------------------------------

vdd    vdd    0  {vdd}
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
xtrim iin trim3 trim2 trim1 trim0 ib_gin ib_gs ib_gl ib_l1z ib_l1x ib_l2z ib_l2x
+ ib_l3z ib_l3x ib_buf vdd 0 bias_trim

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* ib_l1z feeds a diode at gm/ID near 12 at the middle code, where the OTA
* input devices sit, so its gm follows the trim as the centre frequency does
vsense ib_l1z load_l1z 0
xload_l1z load_l1z load_l1z 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=2
iprobe 0 ib_l1z dc 0 ac 1

* ib_gin is held at a fixed level to check the PMOS output headroom
vhead ib_gin 0 {vhead}

* block ibias inputs
vs_gs  ib_gs  load_gs  0
vs_gl  ib_gl  load_gl  0
vs_l1x ib_l1x load_l1x 0
vs_l2z ib_l2z load_l2z 0
vs_l2x ib_l2x load_l2x 0
vs_l3z ib_l3z load_l3z 0
vs_l3x ib_l3x load_l3x 0
vs_buf ib_buf load_buf 0
xload_gs  load_gs  load_gs  0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
xload_gl  load_gl  load_gl  0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
xload_l1x load_l1x load_l1x 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
xload_l2z load_l2z load_l2z 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
xload_l2x load_l2x load_l2x 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
xload_l3z load_l3z load_l3z 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
xload_l3x load_l3x load_l3x 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1
xload_buf load_buf load_buf 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1

.nodeset v(xcore.ngate)=0.5 v(xcore.pgate)={vdd-0.7}

.control
set num_threads=1
setplot const
let current = vector(16)
let gm = vector(16)
let low = vector(1)
let high = vector(1)
let supply = vector(2)

* ----------------------------------------------------------------------------
* Every code
* ----------------------------------------------------------------------------

foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  reset
  op
  let const.current[$c] = i(vsense)
  ac lin 1 1e3 1e3
  let const.gm[$c] = 1/mag(v(ib_l1z))
end

setplot const
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let value = current[$c]*1e6
  echo "ib_l1z_ua_$c = $&value"
  let value = gm[$c]*1e6
  echo "gm_us_$c = $&value"
end

* ----------------------------------------------------------------------------
* Steps and span
* ----------------------------------------------------------------------------

let step = vector(15)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let next = $c + 1
  let step[$c] = (gm[next]/gm[$c] - 1)*100
end
let step_max_pct = vecmax(step)
let step_min_pct = vecmin(step)
let f0_span = gm[15]/gm[0]
let current_span = current[15]/current[0]
let gm_exponent = ln(f0_span)/ln(current_span)
let f0_low = gm[0]/gm[8]
let f0_high = gm[15]/gm[8]
let ib_l1z_mid_ua = current[8]*1e6
echo "trim_step_max_pct = $&step_max_pct"
echo "trim_step_min_pct = $&step_min_pct"
echo "trim_f0_span = $&f0_span"
echo "trim_f0_low = $&f0_low"
echo "trim_f0_high = $&f0_high"
echo "trim_current_span = $&current_span"
echo "trim_gm_exponent = $&gm_exponent"
echo "ib_l1z_mid_ua = $&ib_l1z_mid_ua"

* ----------------------------------------------------------------------------
* Tree and supply currents at the middle and top codes
* ----------------------------------------------------------------------------

foreach c 8 15
  alterparam code=$c
  reset
  op
  let tree = i(vhead) + i(vsense) + i(vs_gs) + i(vs_gl) + i(vs_l1x) + i(vs_l2z) + i(vs_l2x) + i(vs_l3z) + i(vs_l3x) + i(vs_buf)
  let value = (-i(vdd) - tree)*1e6
  echo "bias_supply_ua_$c = $&value"
  let value = i(viref)*1e6
  echo "iref_ua_$c = $&value"
  let value = i(vhead)*1e6
  echo "ib_gin_ua_$c = $&value"
  let value = i(vs_gs)*1e6
  echo "ib_gs_ua_$c = $&value"
  let value = i(vs_gl)*1e6
  echo "ib_gl_ua_$c = $&value"
  let value = i(vs_l1x)*1e6
  echo "ib_l1x_ua_$c = $&value"
  let value = i(vs_l2z)*1e6
  echo "ib_l2z_ua_$c = $&value"
  let value = i(vs_l2x)*1e6
  echo "ib_l2x_ua_$c = $&value"
  let value = i(vs_l3z)*1e6
  echo "ib_l3z_ua_$c = $&value"
  let value = i(vs_l3x)*1e6
  echo "ib_l3x_ua_$c = $&value"
  let value = i(vs_buf)*1e6
  echo "ib_buf_ua_$c = $&value"
end

* ----------------------------------------------------------------------------
* Headroom at the top code
* ----------------------------------------------------------------------------

* ib_gin current lost when its output moves from 0.5 to 0.75 V

alterparam code=15
alterparam vhead=0.5
reset
op
let const.low[0] = i(vhead)
alterparam vhead=0.75
reset
op
let const.high[0] = i(vhead)
setplot const
let headroom_loss_pct = (low - high)/low*100
echo "headroom_loss_pct = $&headroom_loss_pct"

* ----------------------------------------------------------------------------
* Supply shift at the middle code
* ----------------------------------------------------------------------------

alterparam code=8
alterparam vdd=1.62
reset
op
let const.supply[0] = i(vsense)
alterparam vdd=1.98
reset
op
let const.supply[1] = i(vsense)
setplot const
let supply_shift_pct = (supply[1]/supply[0] - 1)*100
echo "supply_shift_pct = $&supply_shift_pct"
let s0 = supply[0]*1e6
let s1 = supply[1]*1e6
echo "supply_low_ua = $&s0"
echo "supply_high_ua = $&s1"
.endc

.end
