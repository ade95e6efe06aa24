buffer output level, gain, gm and bias filter of the source follower
* ----------------------------------------------------------------------------
* buffer.sp
* Output level, gain, gm and bias filter of the buffer
* ----------------------------------------------------------------------------

vdd  vdd 0  {vdd}

* input held at VCM, 0.55 VDD, with a 1 V ac test signal
vin  in  0  dc {0.55*vdd} ac 1

* ib_buf at code 8 and tt, 34 tree copies as the bias_trim bench prints it
ibias 0 ibias dc 4.235u ac 0

xbuf in out ibias vdd 0 buffer
cload out 0 2p

* test current into the output for its impedance
iprobe 0 out dc 0 ac 0

.control
set num_threads=1
setplot const
let gain_hold = vector(2)

* ----------------------------------------------------------------------------
* Levels and current
* ----------------------------------------------------------------------------

op
let buffer_in_v = v(in)
let buffer_out_v = v(out)
let buffer_current_ua = -i(vdd)*1e6
let buffer_ibias_v = v(ibias)
echo "buffer_in_v = $&buffer_in_v"
echo "buffer_out_v = $&buffer_out_v"
echo "buffer_ibias_v = $&buffer_ibias_v"
echo "buffer_current_ua = $&buffer_current_ua"

* ----------------------------------------------------------------------------
* Gain at 1 MHz into 2 pF
* ----------------------------------------------------------------------------

ac lin 1 1e6 1e6
let buffer_gain = mag(v(out))
let buffer_gain_db = db(v(out))
let buffer_phase_deg = phase(v(out))*180/pi
let const.gain_hold[0] = buffer_gain
echo "buffer_gain = $&buffer_gain"
echo "buffer_gain_db = $&buffer_gain_db"
echo "buffer_phase_deg = $&buffer_phase_deg"

* ----------------------------------------------------------------------------
* Output conductance with the input held, and gm as gain times that
* ----------------------------------------------------------------------------

alter vin ac = 0
alter iprobe ac = 1
ac lin 1 1e5 1e5
let buffer_gout_us = 1e6/mag(v(out))
let buffer_gm_us = buffer_gout_us*const.gain_hold[0]
echo "buffer_gout_us = $&buffer_gout_us"
echo "buffer_gm_us = $&buffer_gm_us"

* ----------------------------------------------------------------------------
* Sink gate filter
* ----------------------------------------------------------------------------

* sink gate against the diode node
alter iprobe ac = 0
alter ibias ac = 1
ac dec 50 1e3 1e7
let gate_ratio = mag(v(xbuf.sink)/v(ibias))
meas ac buffer_gate_pole_hz when gate_ratio = 0.70711
let buffer_gate_pole_khz = buffer_gate_pole_hz/1e3
echo "buffer_gate_pole_khz = $&buffer_gate_pole_khz"
.endc

.end
