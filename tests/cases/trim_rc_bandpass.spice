* ----------------------------------------------------------------------------
* trim_rc_bandpass.spice
* RC band-pass standing in for the filter in trim tests
* ----------------------------------------------------------------------------

* f0 follows 1/(R C) of two res_high_po bodies, whose length steps 4 % a code.
* The 10 kOhm source and the contact heads do not scale, so f0 moves about
* 2.3 % a code, and 78 K of error in the search temperature (tc1 about
* 514 ppm/K, 4 % in R) moves the chosen code by one or two steps.

.param unit_length = 20
.param trim_length = {unit_length * 1.04**(-(b0 + 2*b1 + 4*b2 + 8*b3))}

.subckt tonepass vdd vss in out vcm trim3 trim2 trim1 trim0
vcm_level  vcm vss 0.9
rload      vdd vss 100k
cin        in a 12p
xr1        a vss vss sky130_fd_pr__res_high_po w=1 l={trim_length}
xr2        a out vss sky130_fd_pr__res_high_po w=1 l={trim_length}
cout       out vss 12p
.ends tonepass
