* ind_float block testbench: inductance and loss at 1 MHz
* ----------------------------------------------------------------------------
* ind_float.sp
* Inductance and series loss of the floating inductor
* ----------------------------------------------------------------------------

* The bias pins get the tree's currents at code 8 and tt at every corner, as
* the bias_trim bench prints them (30 and 13 copies of 0.1246 uA).
.param ibz = 3.737u
.param ibx = 1.619u
.param vcm = {0.55*vdd}

* supply and reference
vsup   vdd  0    {vdd}
vref   cm   0    {vcm}

* floating inductor, driven by a floating AC current from n to p
ibzf   vdd  bz   {ibz}
ibxf   vdd  bx   {ibx}
xf     p    n    bz   bx   cm vdd 0  ind_float
if     n    p    dc 0 ac 1

* The floating pair has no common-mode path of its own (the ladder gives it
* one), so an ideal servo holds (p + n) / 2 at VCM. It draws equal currents
* from both ports and leaves the differential impedance alone.
bcmp   p    cm   i = 1m * ((v(p) + v(n)) / 2 - v(cm))
bcmn   n    cm   i = 1m * ((v(p) + v(n)) / 2 - v(cm))

.control

op
let offset_mv = (v(p) - v(n)) * 1e3
let supply_ua = -i(vsup) * 1e6
echo "offset_mv = $&offset_mv"
echo "supply_ua = $&supply_ua"

ac lin 1 1meg 1meg
let zf = v(p) - v(n)
let l_mh = imag(zf) / (2 * pi * 1e6) * 1e3
let loss_pct = 100 * real(zf) / imag(zf)
echo "l_mh = $&l_mh"
echo "loss_pct = $&loss_pct"

.endc

.end
