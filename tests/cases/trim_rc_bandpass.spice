* ----------------------------------------------------------------------------
* trim_rc_bandpass.spice
* RC band-pass standing in for the filter in trim tests
* ----------------------------------------------------------------------------

* f0 follows 1/(R C) of two res_high_po chains. Each trim pin above half the
* supply shorts its own 1, 2, 4 or 8 units of 0.55 um through 1 Ohm, so the
* body shortens by one unit a code. A conductance does the shorting because
* ngspice's switch keeps its first state in AC analyses. The 10 kOhm source
* and the contact heads do not scale. Near the target f0 moves about 6 % a
* code (0.94, 1.00 and 1.06 MHz at codes 11 to 13 at 27 C), so 78 K of error
* in the search temperature, about 4 % in R, can move the chosen code by one.

.subckt trimmed_body a b trim3 trim2 trim1 trim0 vss
xbase  a  s0 vss sky130_fd_pr__res_high_po w=1 l=11.75
xu1   s0 u1 vss sky130_fd_pr__res_high_po w=1 l=0.55
bbit0  s0 u1 i = v(s0, u1) * (v(trim0, vss) > 0.9 ? 1 : 1e-12)
xu2   u1 u2 vss sky130_fd_pr__res_high_po w=1 l=0.55
xu3   u2 u3 vss sky130_fd_pr__res_high_po w=1 l=0.55
bbit1  u1 u3 i = v(u1, u3) * (v(trim1, vss) > 0.9 ? 1 : 1e-12)
xu4   u3 u4 vss sky130_fd_pr__res_high_po w=1 l=0.55
xu5   u4 u5 vss sky130_fd_pr__res_high_po w=1 l=0.55
xu6   u5 u6 vss sky130_fd_pr__res_high_po w=1 l=0.55
xu7   u6 u7 vss sky130_fd_pr__res_high_po w=1 l=0.55
bbit2  u3 u7 i = v(u3, u7) * (v(trim2, vss) > 0.9 ? 1 : 1e-12)
xu8   u7 u8 vss sky130_fd_pr__res_high_po w=1 l=0.55
xu9   u8 u9 vss sky130_fd_pr__res_high_po w=1 l=0.55
xu10  u9 u10 vss sky130_fd_pr__res_high_po w=1 l=0.55
xu11  u10 u11 vss sky130_fd_pr__res_high_po w=1 l=0.55
xu12  u11 u12 vss sky130_fd_pr__res_high_po w=1 l=0.55
xu13  u12 u13 vss sky130_fd_pr__res_high_po w=1 l=0.55
xu14  u13 u14 vss sky130_fd_pr__res_high_po w=1 l=0.55
xu15  u14 b vss sky130_fd_pr__res_high_po w=1 l=0.55
bbit3  u7 b i = v(u7, b) * (v(trim3, vss) > 0.9 ? 1 : 1e-12)
.ends trimmed_body

.subckt tonepass vdd vss in out vcm trim3 trim2 trim1 trim0
vcm_level  vcm vss 0.9
rload      vdd vss 100k
cin        in a 12p
xr1        a vss trim3 trim2 trim1 trim0 vss trimmed_body
xr2        a out trim3 trim2 trim1 trim0 vss trimmed_body
cout       out vss 12p
.ends tonepass
