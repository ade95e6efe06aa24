vcm_ref level, supply shift, impedance, noise, supply rejection and start-up of the VCM reference
* ----------------------------------------------------------------------------
* vcm_ref.sp
* VCM reference fed from the bias tree
* ----------------------------------------------------------------------------

.param code=8 vsup={vdd} iload=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}

* ----------------------------------------------------------------------------
* Supply and trim pins
* ----------------------------------------------------------------------------

* The operating point takes the dc values, the transient starts from zero
vdd    vdd    0  dc {vsup}      ac 0 pwl(0 0 10u {vsup})
vtrim0 drive0 0  dc {vsup*bit0} pwl(0 0 10u {vsup*bit0})
vtrim1 drive1 0  dc {vsup*bit1} pwl(0 0 10u {vsup*bit1})
vtrim2 drive2 0  dc {vsup*bit2} pwl(0 0 10u {vsup*bit2})
vtrim3 drive3 0  dc {vsup*bit3} pwl(0 0 10u {vsup*bit3})
rtrim0 drive0 trim0 10k
rtrim1 drive1 trim1 10k
rtrim2 drive2 trim2 10k
rtrim3 drive3 trim3 10k

* ----------------------------------------------------------------------------
* Bias and reference
* ----------------------------------------------------------------------------

xcore iout vdd 0 bias_core
xtrim iout trim3 trim2 trim1 trim0 ib_vcm ib_gin ib_gs ib_gl ib_l1z ib_l1x ib_l2z ib_l2x
+ ib_l3z ib_l3x ib_buf vdd 0 bias_trim
vsense ib_vcm feed 0
vown   vddv vdd 0
xvcm   vcm feed bypass timer vddv 0 vcm_ref
xreset timer vddv 0 supply_reset

* the other outputs end in the bias diodes that they feed, Gin in two ota_diso
xdgin ib_gin ib_gin 0 0 sky130_fd_pr__nfet_01v8_lvt W=30 L=2 nf=12
xdgs  ib_gs  ib_gs  0 0 sky130_fd_pr__nfet_01v8_lvt W=15 L=2 nf=6
xdgl  ib_gl  ib_gl  0 0 sky130_fd_pr__nfet_01v8_lvt W=15 L=2 nf=6
xdl1z ib_l1z ib_l1z 0 0 sky130_fd_pr__nfet_01v8_lvt W=60 L=2 nf=24
xdl1x ib_l1x ib_l1x 0 0 sky130_fd_pr__nfet_01v8_lvt W=27 L=2 nf=36
xdl2z ib_l2z ib_l2z 0 0 sky130_fd_pr__nfet_01v8_lvt W=15 L=2 nf=6
xdl2x ib_l2x ib_l2x 0 0 sky130_fd_pr__nfet_01v8_lvt W=4.5 L=2 nf=6
xdl3z ib_l3z ib_l3z 0 0 sky130_fd_pr__nfet_01v8_lvt W=60 L=2 nf=24
xdl3x ib_l3x ib_l3x 0 0 sky130_fd_pr__nfet_01v8_lvt W=27 L=2 nf=36
xdbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=4

* test current into vcm, dc for the resistance and ac for the impedance
iprobe 0 vcm dc {iload} ac 1

.nodeset v(xcore.ngate)=0.5

.control
set num_threads=1
setplot const
let level = vector(3)
let shift = vector(2)

* ----------------------------------------------------------------------------
* Level at codes 0, 8 and 15, supply current
* ----------------------------------------------------------------------------

foreach c 0 15 8
  alterparam code=$c
  reset
  op
  let value = v(vcm)
  echo "vcm_v_$c = $&value"
end
let vcm_v = v(vcm)
echo "vcm_v = $&vcm_v"
let vcm_supply_ua = (i(vsense) - i(vown))*1e6
echo "vcm_supply_ua = $&vcm_supply_ua"
let const.level[0] = v(vcm)

* ----------------------------------------------------------------------------
* Shift over the supply at code 8
* ----------------------------------------------------------------------------

alterparam vsup=1.62
reset
op
let const.shift[0] = v(vcm)
alterparam vsup=1.98
reset
op
let const.shift[1] = v(vcm)
setplot const
let vcm_supply_shift_mv = (shift[1] - shift[0])*1e3
echo "vcm_supply_shift_mv = $&vcm_supply_shift_mv"

* ----------------------------------------------------------------------------
* Thevenin resistance, impedance and corner
* ----------------------------------------------------------------------------

* 10 nA moves VCM by about 1 mV
alterparam vsup={vdd}
alterparam iload=10n
reset
op
let const.level[1] = v(vcm)
setplot const
let vcm_r_dc_kohm = (level[1] - level[0])/10e-9/1e3
echo "vcm_r_dc_kohm = $&vcm_r_dc_kohm"

alterparam iload=0
reset
ac dec 40 100 10meg
let z = mag(v(vcm))
let z_low = z[0]
meas ac vcm_corner_hz when z=z_low/sqrt(2) fall=1
let vcm_corner_khz = vcm_corner_hz/1e3
echo "vcm_corner_khz = $&vcm_corner_khz"
meas ac z_1meg find z at=1e6
let vcm_z_1mhz_kohm = z_1meg/1e3
echo "vcm_z_1mhz_kohm = $&vcm_z_1mhz_kohm"

* ----------------------------------------------------------------------------
* Supply rejection at 1 MHz
* ----------------------------------------------------------------------------

alter @iprobe[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1e6 1e6
let vcm_supply_1mhz_db = db(v(vcm))
echo "vcm_supply_1mhz_db = $&vcm_supply_1mhz_db"
alter @vdd[acmag] = 0
alter @iprobe[acmag] = 1

* ----------------------------------------------------------------------------
* Output noise over 0.5 to 2 MHz, the tree's included
* ----------------------------------------------------------------------------

noise v(vcm) iprobe lin 301 0.5e6 2e6
let vcm_noise_uv = onoise_total*1e6
echo "vcm_noise_uv = $&vcm_noise_uv"
setplot const

* ----------------------------------------------------------------------------
* Start-up from a 10 us supply ramp
* ----------------------------------------------------------------------------

* judged against the value 60 us after the ramp
tran 20n 70u
let final = v(vcm)[length(v(vcm))-1]
let band = abs(v(vcm)/final - 1)
meas tran settle_s when band=0.01 cross=last
let vcm_settle_us = settle_s*1e6
echo "vcm_settle_us = $&vcm_settle_us"
.endc

.end
