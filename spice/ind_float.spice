* ----------------------------------------------------------------------------
* ind_float.spice
* Floating VDTA inductor between p and n, drawn core
* ----------------------------------------------------------------------------

* This is the drawn cell's schematic for LVS, so it carries no wire loads. In
* the filter it is always the extracted layout that is simulated.

.subckt ind_float p n ibz ibx vcm vdd vss

* gmz stage, gmz (p - n) into z
xz     p n z ibz vdd vss             ota_diso

* gmx stage, xn back to p and xp to n
xx     z vcm n p ibx vdd vss         ota_sido

* Series resistor of CL2, three res_high_po_5p73 units of L = 1 in parallel:
* 43 Ohm at tt, 48 at slow, 38 at fast, heads included. Its omega CL2 Rs adds
* +0.55 % of loss at tt and offsets the excess phase of the two OTAs and of
* the wiring, which alone give -0.53 % on the extracted cell.
xrs1   z   zc   vss  sky130_fd_pr__res_high_po_5p73  L=1 mult=1 m=1
xrs2   z   zc   vss  sky130_fd_pr__res_high_po_5p73  L=1 mult=1 m=1
xrs3   z   zc   vss  sky130_fd_pr__res_high_po_5p73  L=1 mult=1 m=1

* CL2, 11 units of 29.1 um. With Magic's fringe and straps (0.90 pF on the
* top plates) the extracted cell holds 19.8 pF. In the filter at code 8 and
* tt the model bench reads L = cz/(gx gz) = 4.08 mH, against the design's
* 4.05 mH, and the ind_float bench at the tree's code-8 currents 4.16 mH.
* This schematic lacks that fringe, so it reads about 5 % less.
xcl1   zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1
xcl2   zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1
xcl3   zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1
xcl4   zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1
xcl5   zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1
xcl6   zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1
xcl7   zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1
xcl8   zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1
xcl9   zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1
xcl10  zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1
xcl11  zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1

.ends ind_float
