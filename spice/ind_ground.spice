* ----------------------------------------------------------------------------
* ind_ground.spice
* Grounded VDTA inductor from p to VCM
* ----------------------------------------------------------------------------

* L = CL / (gmx gmz). The gmz stage is four ota_diso in parallel, each near
* 100 uS, and the gmx stage six ota_sido in parallel, each at 33.3 uS. Every
* ota_sido of the filter then runs at the L2 gmx current density, where its
* cross-coupled pairs cancel third order best. The ibias pins of the copies
* share ibz or ibx, which splits evenly between their diodes.
* gmz is 400 uS with CL = 25.2 pF, because the OTAs' excess noise is 5 to 7
* times 4kT/gm and the gmz noise sits in series with L.

.subckt ind_ground p ibz ibx vcm vdd vss

* core, xn back to p
xcore  p vcm z vdd p ibz ibx vcm vdd vss   vdta

* gmz copies
xz2    p vcm z ibz vdd vss                 ota_diso
xz3    p vcm z ibz vdd vss                 ota_diso
xz4    p vcm z ibz vdd vss                 ota_diso

* gmx copies
xx2    z vcm vdd p ibx vdd vss             ota_sido
xx3    z vcm vdd p ibx vdd vss             ota_sido
xx4    z vcm vdd p ibx vdd vss             ota_sido
xx5    z vcm vdd p ibx vdd vss             ota_sido
xx6    z vcm vdd p ibx vdd vss             ota_sido

* Series resistor of CL, nine res_high_po_5p73 units of L = 1 in parallel:
* 14.4 Ohm at tt, 16.0 at slow, 12.7 at fast, heads included. Its omega CL Rs
* adds +0.22 % of loss at tt against the OTAs' excess phase, which alone
* gives -0.21 %.
xrs1   z   zc   vss  sky130_fd_pr__res_high_po_5p73  L=1 mult=1 m=1
xrs2   z   zc   vss  sky130_fd_pr__res_high_po_5p73  L=1 mult=1 m=1
xrs3   z   zc   vss  sky130_fd_pr__res_high_po_5p73  L=1 mult=1 m=1
xrs4   z   zc   vss  sky130_fd_pr__res_high_po_5p73  L=1 mult=1 m=1
xrs5   z   zc   vss  sky130_fd_pr__res_high_po_5p73  L=1 mult=1 m=1
xrs6   z   zc   vss  sky130_fd_pr__res_high_po_5p73  L=1 mult=1 m=1
xrs7   z   zc   vss  sky130_fd_pr__res_high_po_5p73  L=1 mult=1 m=1
xrs8   z   zc   vss  sky130_fd_pr__res_high_po_5p73  L=1 mult=1 m=1
xrs9   z   zc   vss  sky130_fd_pr__res_high_po_5p73  L=1 mult=1 m=1

* CL = 25.2 pF, perimeter included
xcl1   zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.8 L=29.8 MF=1 m=1
xcl2   zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.8 L=29.8 MF=1 m=1
xcl3   zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.8 L=29.8 MF=1 m=1
xcl4   zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.8 L=29.8 MF=1 m=1
xcl5   zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.8 L=29.8 MF=1 m=1
xcl6   zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.8 L=29.8 MF=1 m=1
xcl7   zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.8 L=29.8 MF=1 m=1
xcl8   zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.8 L=29.8 MF=1 m=1
xcl9   zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.8 L=29.8 MF=1 m=1
xcl10  zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.8 L=29.8 MF=1 m=1
xcl11  zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.8 L=29.8 MF=1 m=1
xcl12  zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.8 L=29.8 MF=1 m=1
xcl13  zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.8 L=29.8 MF=1 m=1
xcl14  zc  vss       sky130_fd_pr__cap_mim_m3_1      W=29.8 L=29.8 MF=1 m=1

* wire load estimates, 10 fF for each copy's output
cwz    z vss  50f
cwp    p vss  50f

.ends ind_ground
