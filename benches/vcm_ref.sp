vcm_ref level, impedance and noise of the VCM reference
* ----------------------------------------------------------------------------
* vcm_ref.sp
* Level, impedance and noise of vcm_ref
* ----------------------------------------------------------------------------

.param iload=0

vdd  vdd 0 {vdd}
xvcm vcm vdd 0 vcm_ref

* test current into vcm, dc for the resistance and ac for the impedance
iprobe 0 vcm dc {iload} ac 1

.control
set num_threads=1
setplot const
let level = vector(2)

* ----------------------------------------------------------------------------
* Level and supply current
* ----------------------------------------------------------------------------

op
let const.level[0] = v(vcm)
let supply = -i(vdd)*1e6
let vcm_v = v(vcm)
let vcm_fraction = v(vcm)/v(vdd)
echo "vcm_v = $&vcm_v"
echo "vcm_fraction = $&vcm_fraction"
echo "vcm_supply_ua = $&supply"

* ----------------------------------------------------------------------------
* Thevenin resistance
* ----------------------------------------------------------------------------

alterparam iload=1u
reset
op
let const.level[1] = v(vcm)
setplot const
let vcm_r_dc_kohm = (level[1] - level[0])/1e-6/1e3
echo "vcm_r_dc_kohm = $&vcm_r_dc_kohm"

alterparam iload=0
reset
ac lin 1 1e6 1e6
let vcm_z_1mhz_kohm = mag(v(vcm))/1e3
echo "vcm_z_1mhz_kohm = $&vcm_z_1mhz_kohm"

* ----------------------------------------------------------------------------
* Output noise over 0.5 to 2 MHz
* ----------------------------------------------------------------------------

noise v(vcm) iprobe lin 301 0.5e6 2e6
let vcm_noise_uv = onoise_total*1e6
echo "vcm_noise_uv = $&vcm_noise_uv"
.endc

.end
