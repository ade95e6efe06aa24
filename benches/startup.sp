startup bias and VCM start-up from a supply ramp at every trim code
* ----------------------------------------------------------------------------
* startup.sp
* Bias and VCM start-up and settling from supply ramps
* ----------------------------------------------------------------------------

.param code=8 ramp=10u
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* ----------------------------------------------------------------------------
* Supply ramp and trim pins
* ----------------------------------------------------------------------------

* The trim pins are strapped to the supply or to ground, so they ramp with it
* The operating point takes the dc values, the transients start from zero
vdd    vdd    0  dc {vdd}      pwl(0 0 {ramp} {vdd})
vtrim0 drive0 0  dc {vdd*bit0} pwl(0 0 {ramp} {vdd*bit0})
vtrim1 drive1 0  dc {vdd*bit1} pwl(0 0 {ramp} {vdd*bit1})
vtrim2 drive2 0  dc {vdd*bit2} pwl(0 0 {ramp} {vdd*bit2})
vtrim3 drive3 0  dc {vdd*bit3} pwl(0 0 {ramp} {vdd*bit3})
rtrim0 drive0 trim0 10k
rtrim1 drive1 trim1 10k
rtrim2 drive2 trim2 10k
rtrim3 drive3 trim3 10k

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

xcore iout vdd 0 bias_core
xtrim iout trim3 trim2 trim1 trim0 ib_vcm ib_gin ib_gs ib_gl ib_l1z ib_l1x ib_l2z ib_l2x
+ ib_l3z ib_l3x ib_buf vdd 0 bias_trim

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* Each output sees the bias diodes it feeds in the filter (units of 2.5/2 in
* ota_diso, 0.75/2 in ota_sido) and the gates of their tails and sinks as
* MOS capacitors, which slow the start more than the diodes do.
.param units=6 gates=54 dw=2.5 dl=2 xw=0.75 xl=2

vsense ib_l1z load_l1z 0
xdl1z load_l1z load_l1z 0 0 sky130_fd_pr__nfet_01v8_lvt W={4*units*dw} L={dl} nf={4*units}
xcl1z 0 load_l1z 0 0 sky130_fd_pr__nfet_01v8_lvt W={4*gates*dw} L={dl} nf={4*gates}

* terminations, Gin as two ota_diso
xdgin ib_gin ib_gin 0 0 sky130_fd_pr__nfet_01v8_lvt W={2*units*dw} L={dl} nf={2*units}
xcgin 0 ib_gin 0 0 sky130_fd_pr__nfet_01v8_lvt W={2*gates*dw} L={dl} nf={2*gates}
xdgs  ib_gs ib_gs 0 0 sky130_fd_pr__nfet_01v8_lvt W={units*dw} L={dl} nf={units}
xcgs  0 ib_gs 0 0 sky130_fd_pr__nfet_01v8_lvt W={gates*dw} L={dl} nf={gates}
xdgl  ib_gl ib_gl 0 0 sky130_fd_pr__nfet_01v8_lvt W={units*dw} L={dl} nf={units}
xcgl  0 ib_gl 0 0 sky130_fd_pr__nfet_01v8_lvt W={gates*dw} L={dl} nf={gates}

* inductors
xdl1x ib_l1x ib_l1x 0 0 sky130_fd_pr__nfet_01v8_lvt W={6*units*xw} L={xl} nf={6*units}
xcl1x 0 ib_l1x 0 0 sky130_fd_pr__nfet_01v8_lvt W={6*gates*xw} L={xl} nf={6*gates}
xdl2z ib_l2z ib_l2z 0 0 sky130_fd_pr__nfet_01v8_lvt W={units*dw} L={dl} nf={units}
xcl2z 0 ib_l2z 0 0 sky130_fd_pr__nfet_01v8_lvt W={gates*dw} L={dl} nf={gates}
xdl2x ib_l2x ib_l2x 0 0 sky130_fd_pr__nfet_01v8_lvt W={units*xw} L={xl} nf={units}
xcl2x 0 ib_l2x 0 0 sky130_fd_pr__nfet_01v8_lvt W={gates*xw} L={xl} nf={gates}
xdl3z ib_l3z ib_l3z 0 0 sky130_fd_pr__nfet_01v8_lvt W={4*units*dw} L={dl} nf={4*units}
xcl3z 0 ib_l3z 0 0 sky130_fd_pr__nfet_01v8_lvt W={4*gates*dw} L={dl} nf={4*gates}
xdl3x ib_l3x ib_l3x 0 0 sky130_fd_pr__nfet_01v8_lvt W={6*units*xw} L={xl} nf={6*units}
xcl3x 0 ib_l3x 0 0 sky130_fd_pr__nfet_01v8_lvt W={6*gates*xw} L={xl} nf={6*gates}

* VCM reference on its tree output, and the buffer with its input at VCM
xvcm  vcm ib_vcm bypass timer vdd 0 vcm_ref
xbuf  vcm out ib_buf vdd 0 buffer

* the reset of vcm_ref's timer, as the filter has it
xreset timer vdd 0 supply_reset

.nodeset v(xcore.ngate)=0.5 v(xcore.pgate)={vdd-0.7}

.control
set num_threads=1
option noinit
save vsense#branch vcm
setplot const
let settle = vector(16)
let error = vector(16)
let reference = vector(16)
let fast_end = vector(16)
let slow_end = vector(16)
let vcm_settle = vector(16)
let vcm_error = vector(16)
let vcm_reference = vector(16)
let vcm_fast_end = vector(16)
let vcm_slow_end = vector(16)

* ----------------------------------------------------------------------------
* Every code
* ----------------------------------------------------------------------------

foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  alterparam ramp=10u
  reset
  op
  let const.reference[$c] = i(vsense)
  let const.vcm_reference[$c] = v(vcm)

  * 10 us ramp, settling judged against the value 50 us after the ramp
  tran 20n 60u
  let final = i(vsense)[length(i(vsense))-1]
  let const.fast_end[$c] = final
  let band = abs(i(vsense)/final - 1)
  meas tran settle_s_$c when band=0.01 cross=last
  let const.settle[$c] = settle_s_$c*1e6
  let final = v(vcm)[length(v(vcm))-1]
  let const.vcm_fast_end[$c] = final
  let band = abs(v(vcm)/final - 1)
  meas tran vcm_settle_s_$c when band=0.01 cross=last
  let const.vcm_settle[$c] = vcm_settle_s_$c*1e6

  * 1 ms ramp
  alterparam ramp=1m
  reset
  tran 1u 1.1m
  let const.slow_end[$c] = i(vsense)[length(i(vsense))-1]
  let const.vcm_slow_end[$c] = v(vcm)[length(v(vcm))-1]

  setplot const
  let fast_error = abs(fast_end[$c]/reference[$c] - 1)*100
  let slow_error = abs(slow_end[$c]/reference[$c] - 1)*100
  let const.error[$c] = (fast_error + slow_error + abs(fast_error - slow_error))/2
  let fast_error = abs(vcm_fast_end[$c]/vcm_reference[$c] - 1)*100
  let slow_error = abs(vcm_slow_end[$c]/vcm_reference[$c] - 1)*100
  let const.vcm_error[$c] = (fast_error + slow_error + abs(fast_error - slow_error))/2
  let value = settle[$c]
  echo "settle_us_$c = $&value"
  let value = vcm_settle[$c]
  echo "vcm_settle_us_$c = $&value"
  let value = error[$c]
  echo "start_error_pct_$c = $&value"
  let value = vcm_error[$c]
  echo "vcm_start_error_pct_$c = $&value"
  let value = reference[$c]*1e6
  echo "ib_l1z_op_ua_$c = $&value"
  destroy all
end

* ----------------------------------------------------------------------------
* Worst over the codes
* ----------------------------------------------------------------------------

* VCM is part of the bias, so the rows take the later and larger of the two
setplot const
let bias_settle_us = vecmax(settle)
let vcm_settle_us = vecmax(vcm_settle)
let bias_start_error_pct = vecmax(error)
let vcm_start_error_pct = vecmax(vcm_error)
let settle_us = (bias_settle_us + vcm_settle_us + abs(bias_settle_us - vcm_settle_us))/2
let start_error_pct = (bias_start_error_pct + vcm_start_error_pct + abs(bias_start_error_pct - vcm_start_error_pct))/2
echo "bias_settle_us = $&bias_settle_us"
echo "vcm_settle_us = $&vcm_settle_us"
echo "bias_start_error_pct = $&bias_start_error_pct"
echo "vcm_start_error_pct = $&vcm_start_error_pct"
echo "settle_us = $&settle_us"
echo "start_error_pct = $&start_error_pct"
rusage
.endc

.end
