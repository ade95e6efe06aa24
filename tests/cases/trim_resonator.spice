* ----------------------------------------------------------------------------
* trim_resonator.spice
* Trimmed gm-C resonator standing in for the filter
* ----------------------------------------------------------------------------

* The trimmed band-pass of the ac stand-in with q = 9, so the burst rings on
* after the tones stop. Code 9 (f0 0.9748 MHz) is picked. Against the 12.5 mV
* tones the exact answers are a tone gain of 16.316 dB at 1 MHz and a jam gain
* of -5.846 dB at 2 MHz, and the tail 20 to 30 us after the burst lies
* 60.42 dB under it. VCM is half the supply, so it follows the 10 us ramp and
* enters its 1 % band at 9.9 us. The supply draws (1.8 V)^2 / rsupply =
* 0.216 mW.

.subckt tonepass vdd vss in out vcm trim3 trim2 trim1 trim0
.param cap = 10p  gm0 = 32u  gmstep = 3.25u  q = 9  k = 0.8  rsupply = 15k

evcm   vcm vss vdd vss 0.5
rsup   vdd vss {rsupply}

bcode  code vss v = (v(trim0, vss) > 0.9 ? 1 : 0) + (v(trim1, vss) > 0.9 ? 2 : 0)
+                 + (v(trim2, vss) > 0.9 ? 4 : 0) + (v(trim3, vss) > 0.9 ? 8 : 0)

bband  vss band i = (gm0 + gmstep * v(code, vss)) * (k * v(in, vcm) - v(low, vss) - v(band, vss) / q)
cband  band vss {cap}
blow   vss low i = (gm0 + gmstep * v(code, vss)) * v(band, vss)
clow   low vss {cap}

bout   out vss v = v(vcm, vss) + v(band, vss)
.ends tonepass
