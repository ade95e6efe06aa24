.. ----------------------------------------------------------------------------
.. inductor_bench_vcm_impedance.rst
.. Inductor bench read vcm_ref's impedance as loss
.. ----------------------------------------------------------------------------

===============================================
Inductor bench read vcm_ref's impedance as loss
===============================================

**Case.** With VCM taken straight from vcm_ref on ib_vcm, the extracted ind_ground read a loss
of +1.24 % at slow and +1.37 % at ss_hot_low_supply, against the 0.67 % limit. The same cell
gave +0.20 and +0.53 % with VCM held at vcm_ref's DC level and no AC on it.

**Cause.** The bench's AC current returns through the cm node, and vcm_ref's output impedance
put about 4 % of v(p) on VCM. The gmx stage compares z against VCM, so any VCM ripple becomes
current at p, with gain gmx, and the figure followed vcm_ref and the return path rather than the
inductor.

**Fix.** The bench takes vcm_ref's output through an ideal 1 MOhm and 1 uF low-pass and a unity
buffer onto cm. The cell keeps the operating point that vcm_ref gives it in the filter (0.713 V
at fast, 0.775 V at tt, 0.834 V at ss_hot_low_supply), and its reference pin is an AC ground.
VCM ripple in the filter is judged by the filter's own benches.

**Source.** ``signoff sim signoff/ind_ground.toml ind_ground --corner CORNER --samples 0`` at
slow and ss_hot_low_supply on the extracted layout with five series resistor units, then the
same bench deck rerun with the run's header and extracted netlist and the buffered VCM.
