* ----------------------------------------------------------------------------
* ind_ground.spice
* Grounded VDTA inductor from p to VCM, drawn cell
* ----------------------------------------------------------------------------

* L = CL / (gmx gmz). The gmz stage is four ota_diso in parallel, each near
* 100 uS, and the gmx stage six ota_sido in parallel, each at 33.3 uS. Every
* ota_sido of the filter then runs at the L2 gmx current density, where its
* cross-coupled pairs cancel third order best. The ibias pins of the copies
* share ibz or ibx, which splits evenly between their diodes.
* gmz is 400 uS with CL = 25.2 pF, because the OTAs' excess noise is 5 to 7
* times 4kT/gm and the gmz noise sits in series with L.

* This is the drawn cell's schematic for LVS, so it carries no wire loads. In
* the filter it is always the extracted layout that is simulated.

.subckt ind_ground p ibz ibx vcm vdd vss

* gmz stage, gmz (p - vcm) into z
xz1    p vcm z ibz vdd vss                 ota_diso
xz2    p vcm z ibz vdd vss                 ota_diso
xz3    p vcm z ibz vdd vss                 ota_diso
xz4    p vcm z ibz vdd vss                 ota_diso

* gmx stage, xn back to p and xp spent into vdd
xx1    z vcm vdd p ibx vdd vss             ota_sido
xx2    z vcm vdd p ibx vdd vss             ota_sido
xx3    z vcm vdd p ibx vdd vss             ota_sido
xx4    z vcm vdd p ibx vdd vss             ota_sido
xx5    z vcm vdd p ibx vdd vss             ota_sido
xx6    z vcm vdd p ibx vdd vss             ota_sido

* CL, 16 units of 27.0 um. With Magic's fringe and straps on z the extracted
* cell holds about 25.2 pF.
xcl1   z   vss       sky130_fd_pr__cap_mim_m3_1      W=27.0 L=27.0 MF=1 m=1
xcl2   z   vss       sky130_fd_pr__cap_mim_m3_1      W=27.0 L=27.0 MF=1 m=1
xcl3   z   vss       sky130_fd_pr__cap_mim_m3_1      W=27.0 L=27.0 MF=1 m=1
xcl4   z   vss       sky130_fd_pr__cap_mim_m3_1      W=27.0 L=27.0 MF=1 m=1
xcl5   z   vss       sky130_fd_pr__cap_mim_m3_1      W=27.0 L=27.0 MF=1 m=1
xcl6   z   vss       sky130_fd_pr__cap_mim_m3_1      W=27.0 L=27.0 MF=1 m=1
xcl7   z   vss       sky130_fd_pr__cap_mim_m3_1      W=27.0 L=27.0 MF=1 m=1
xcl8   z   vss       sky130_fd_pr__cap_mim_m3_1      W=27.0 L=27.0 MF=1 m=1
xcl9   z   vss       sky130_fd_pr__cap_mim_m3_1      W=27.0 L=27.0 MF=1 m=1
xcl10  z   vss       sky130_fd_pr__cap_mim_m3_1      W=27.0 L=27.0 MF=1 m=1
xcl11  z   vss       sky130_fd_pr__cap_mim_m3_1      W=27.0 L=27.0 MF=1 m=1
xcl12  z   vss       sky130_fd_pr__cap_mim_m3_1      W=27.0 L=27.0 MF=1 m=1
xcl13  z   vss       sky130_fd_pr__cap_mim_m3_1      W=27.0 L=27.0 MF=1 m=1
xcl14  z   vss       sky130_fd_pr__cap_mim_m3_1      W=27.0 L=27.0 MF=1 m=1
xcl15  z   vss       sky130_fd_pr__cap_mim_m3_1      W=27.0 L=27.0 MF=1 m=1
xcl16  z   vss       sky130_fd_pr__cap_mim_m3_1      W=27.0 L=27.0 MF=1 m=1

* Shunt resistor of CL, 14 res_high_po_0p35 units of L = 93 in series, about
* 1.3 MOhm at tt. Its loss 1/(omega CL Rp) offsets the OTAs' excess phase,
* and it falls where R C rises, so it narrows the loss window between the
* fast part and the slow part at 105 C, where a series resistor widened it.
* The 0.6 uA that it takes from z costs 1.5 mV of offset at p.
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
xrp14  rp13 vss  vss  sky130_fd_pr__res_high_po_0p35  L=93 mult=1 m=1

.ends ind_ground
