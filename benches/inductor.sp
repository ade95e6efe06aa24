* inductor block testbench: L and loss of the grounded VDTA inductor at 1 MHz
* ----------------------------------------------------------------------------
* inductor.sp
* L, Q and loss of ind_ground
* ----------------------------------------------------------------------------

.include spice/vdta.spice
.include spice/ind_ground.spice

* ibias at tt: gmz 4 x 100 uS, gmx 6 x 33.3 uS
.param iscale = 1
.param vcm    = {0.55*vdd}

* supply and reference
vsup   vdd  0    {vdd}
vref   cm   0    {vcm}

* grounded inductor, driven by an AC current into p
ibzg   vdd  bzg  {7.508u*iscale}
ibxg   vdd  bxg  {10.16u*iscale}
xg     pg   bzg  bxg  cm vdd 0  ind_ground
ig     cm   pg   dc 0 ac 1
rg     pg   cm   10g

.control

op
let offset_ground_mv = (v(pg) - v(cm)) * 1e3
let supply_ua = -i(vsup) * 1e6
echo "offset_ground_mv = $&offset_ground_mv"
echo "supply_ua = $&supply_ua"

ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let zg = v(pg)
let l_ground_uh = imag(zg) / w * 1e6
let q_ground = imag(zg) / real(zg)
let loss_pct = 100 * real(zg) / imag(zg)
echo "l_ground_uh = $&l_ground_uh"
echo "q_ground = $&q_ground"
echo "loss_pct = $&loss_pct"

.endc

.end
