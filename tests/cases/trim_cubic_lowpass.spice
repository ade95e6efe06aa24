* ----------------------------------------------------------------------------
* trim_cubic_lowpass.spice
* Trimmed band-pass, cubic and low-pass tilt standing in for the filter
* ----------------------------------------------------------------------------

* Two noiseless gm-C integrators form the trimmed band-pass of the ac stand-in
* with q = 8 and k = 1, a memoryless cubic c1 x + c3 x^3 follows, and a
* first-order low-pass of gtilt / ctilt (0.477 MHz) tilts the output. The
* 0.95 and 1.05 MHz tones sit on opposite slopes of the band, and the tilt
* raises the lower product against its tone and lowers the upper one. Code 10
* (f0 0.9884 MHz) is picked, where the tones read 9.514 and 8.270 dB and the
* products -38.384 dBc (lower, the worse) and -39.814 dBc (upper). At the
* neighbouring code 11 the worse product reads -38.953 dBc.

.subckt tonepass vdd vss in out vcm trim3 trim2 trim1 trim0
.param cap = 10p  gm0 = 37.5u  gmstep = 2.5u  q = 8  k = 1  rsupply = 15k
.param c1 = 1  c3 = 2.5  gtilt = 30u  ctilt = 10p  lowpass = 1

evcm   vcm vss vdd vss 0.5
rsup   vdd vss {rsupply}

bcode  code vss v = (v(trim0, vss) > 0.9 ? 1 : 0) + (v(trim1, vss) > 0.9 ? 2 : 0)
+                 + (v(trim2, vss) > 0.9 ? 4 : 0) + (v(trim3, vss) > 0.9 ? 8 : 0)

bband  vss band i = (gm0 + gmstep * v(code, vss)) * (k * v(in, vcm) - v(low, vss) - v(band, vss) / q)
cband  band vss {cap}
blow   vss low i = (gm0 + gmstep * v(code, vss)) * v(band, vss)
clow   low vss {cap}

bcube  cube vss v = c1 * v(band, vss) + c3 * v(band, vss) * v(band, vss) * v(band, vss)
btilt  vss tilt i = gtilt * (v(cube, vss) - v(tilt, vss))
ctilt  tilt vss {ctilt}

bout   out vss v = v(vcm, vss) + lowpass * v(tilt, vss) + (1 - lowpass) * (v(cube, vss) - v(tilt, vss))
.ends tonepass
