* inductor block testbench: L and net Q of the VDTA inductors at 1 MHz
* ----------------------------------------------------------------------------
* inductor.sp
* L, Q and node load of ind_ground and ind_float
* ----------------------------------------------------------------------------

.include spice/vdta.spice
.include spice/ind_ground.spice
.include spice/ind_float.spice

* ibias at tt: L1 gmz 4 x 100 uS and gmx 5 x 40 uS, L2 gmz 150 uS and gmx 33 uS
.param iscale = 1
.param vcm    = {0.55*vdd}

* supply and reference
vsup   vdd  0    {vdd}
vref   cm   0    {vcm}

* grounded inductor, driven by an AC current into p
ibzg   vdd  bzg  {2.552u*iscale}
ibxg   vdd  bxg  {1.795u*iscale}
xg     pg   bzg  bxg  cm vdd 0  ind_ground
ig     cm   pg   dc 0 ac 1
rg     pg   cm   10g

* floating inductor, driven by a floating AC current from n to p
ibzf   vdd  bzf  {1.293u*iscale}
ibxf   vdd  bxf  {0.256u*iscale}
xf     pf   nf   bzf  bxf  cm vdd 0  ind_float
if     nf   pf   dc 0 ac 1

* The floating pair has no common-mode path of its own (n1 and the ladder
* give it one in the filter), so an ideal common-mode servo holds (p + n) / 2
* at VCM here. It draws equal currents from both ports and leaves the
* differential impedance alone.
bcmp   pf   cm   i = 1m * ((v(pf) + v(nf)) / 2 - v(cm))
bcmn   nf   cm   i = 1m * ((v(pf) + v(nf)) / 2 - v(cm))

* floating inductor with p held at VCM, for the load on n
ibzn   vdd  bzn  {1.293u*iscale}
ibxn   vdd  bxn  {0.256u*iscale}
xn     cm   nn   bzn  bxn  cm vdd 0  ind_float
in     cm   nn   dc 0 ac 1
rnn    nn   cm   10g

.control

op
let offset_ground_mv = (v(pg) - v(cm)) * 1e3
let offset_float_mv = (v(pf) - v(nf)) * 1e3
echo "offset_ground_mv = $&offset_ground_mv"
echo "offset_float_mv = $&offset_float_mv"

ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let zg = v(pg)
let zf = v(pf) - v(nf)
let l_ground_uh = imag(zg) / w * 1e6
let q_ground = imag(zg) / real(zg)
let l_float_mh = imag(zf) / w * 1e3
let q_float = imag(zf) / real(zf)
let yload = 1 / v(nn) - 1 / zf
let cn_float_pf = imag(yload) / w * 1e12
echo "l_ground_uh = $&l_ground_uh"
echo "q_ground = $&q_ground"
echo "l_float_mh = $&l_float_mh"
echo "q_float = $&q_float"
echo "cn_float_pf = $&cn_float_pf"

.endc

.end
