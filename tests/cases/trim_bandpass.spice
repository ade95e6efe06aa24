* ----------------------------------------------------------------------------
* trim_bandpass.spice
* Trimmed gm-C band-pass standing in for the filter
* ----------------------------------------------------------------------------

* Two noiseless integrators of cap and gm form a second-order band-pass,
* band / (in - vcm) = k w0 s / (s^2 + s w0 / q + w0^2), with w0 = gm / cap and
* gm = gm0 + gmstep * code. So f0 = 0.7958 MHz (1 + 0.025 code), code 10 gives
* 0.9947 MHz and the search picks it, and the midband gain is k q = 1.6
* (4.082 dB). Behavioural sources make no noise, so the output noise is the
* 10 kOhm source resistor's 4kTR shaped by the response, 10.15 uV rms over
* 0.5 to 2 MHz referred to the input. The trim pins are read against 0.9 V,
* VCM is half the supply and rsupply alone draws supply current.

.subckt tonepass vdd vss in out vcm trim3 trim2 trim1 trim0
.param cap = 10p  gm0 = 50u  gmstep = 1.25u  q = 2  k = 0.8  rsupply = 15k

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
