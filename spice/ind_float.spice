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

* CL2, 11 units of 29.1 um. With Magic's fringe and straps (0.90 pF on the
* top plates) the extracted cell holds 19.8 pF. This schematic lacks that
* fringe, so it reads about 5 % less L.
xcl1   z   vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1
xcl2   z   vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1
xcl3   z   vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1
xcl4   z   vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1
xcl5   z   vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1
xcl6   z   vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1
xcl7   z   vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1
xcl8   z   vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1
xcl9   z   vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1
xcl10  z   vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1
xcl11  z   vss       sky130_fd_pr__cap_mim_m3_1      W=29.1 L=29.1 MF=1 m=1

* Shunt resistor of CL2, 18 res_high_po_0p35 units of L = 93 in series, about
* 1.7 MOhm at tt. Its loss 1/(omega CL2 Rp) offsets the OTAs' excess phase
* and falls where R C rises, so the loss of the fast part and of the slow
* part at 105 C lie closer than with a series resistor. The 0.5 uA that it
* takes from z costs about 4 mV of offset between p and n.
xrp1   z    rp1  vss  sky130_fd_pr__res_high_po_0p35  L=93 mult=1 m=1
xrp2   rp1  rp2  vss  sky130_fd_pr__res_high_po_0p35  L=93 mult=1 m=1
xrp3   rp2  rp3  vss  sky130_fd_pr__res_high_po_0p35  L=93 mult=1 m=1
xrp4   rp3  rp4  vss  sky130_fd_pr__res_high_po_0p35  L=93 mult=1 m=1
xrp5   rp4  rp5  vss  sky130_fd_pr__res_high_po_0p35  L=93 mult=1 m=1
xrp6   rp5  rp6  vss  sky130_fd_pr__res_high_po_0p35  L=93 mult=1 m=1
xrp7   rp6  rp7  vss  sky130_fd_pr__res_high_po_0p35  L=93 mult=1 m=1
xrp8   rp7  rp8  vss  sky130_fd_pr__res_high_po_0p35  L=93 mult=1 m=1
xrp9   rp8  rp9  vss  sky130_fd_pr__res_high_po_0p35  L=93 mult=1 m=1
xrp10  rp9  rp10 vss  sky130_fd_pr__res_high_po_0p35  L=93 mult=1 m=1
xrp11  rp10 rp11 vss  sky130_fd_pr__res_high_po_0p35  L=93 mult=1 m=1
xrp12  rp11 rp12 vss  sky130_fd_pr__res_high_po_0p35  L=93 mult=1 m=1
xrp13  rp12 rp13 vss  sky130_fd_pr__res_high_po_0p35  L=93 mult=1 m=1
xrp14  rp13 rp14 vss  sky130_fd_pr__res_high_po_0p35  L=93 mult=1 m=1
xrp15  rp14 rp15 vss  sky130_fd_pr__res_high_po_0p35  L=93 mult=1 m=1
xrp16  rp15 rp16 vss  sky130_fd_pr__res_high_po_0p35  L=93 mult=1 m=1
xrp17  rp16 rp17 vss  sky130_fd_pr__res_high_po_0p35  L=93 mult=1 m=1
xrp18  rp17 vss  vss  sky130_fd_pr__res_high_po_0p35  L=93 mult=1 m=1

.ends ind_float
