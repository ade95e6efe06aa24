* ----------------------------------------------------------------------------
* trim_cubic_highpass.spice
* Trimmed band-pass, cubic and high-pass tilt standing in for the filter
* ----------------------------------------------------------------------------

* Two noiseless gm-C integrators form the trimmed band-pass of the ac stand-in
* with q = 8 and k = 1, a memoryless cubic c1 x + c3 x^3 follows, and a
* first-order high-pass of gtilt / ctilt (1.91 MHz) tilts the output. The
* 0.95 and 1.05 MHz tones sit on opposite slopes of the band, and the tilt
* raises the upper product against its tone and lowers the lower one. Code 9
* (f0 1.0168 MHz) is picked, where the tones read 8.380 and 10.617 dB and the
* products -39.993 dBc (lower) and -38.574 dBc (upper, the worse). At the
* neighbouring code 8 the worse product reads -38.897 dBc.

.subckt tonepass vdd vss in out vcm trim3 trim2 trim1 trim0
.param cap = 10p  gm0 = 41u  gmstep = 2.5u  q = 8  k = 1  rsupply = 15k
.param c1 = 1  c3 = 2.5  gtilt = 120u  ctilt = 10p  lowpass = 0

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
