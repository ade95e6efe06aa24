* ----------------------------------------------------------------------------
* ind_ground.spice
* Grounded VDTA inductor from p to VCM
* ----------------------------------------------------------------------------

* L = CL / (gmx gmz). The gmz stage is four ota_diso in parallel, each near
* 100 uS, and the gmx stage five ota_sido in parallel, each at 40 uS, so that
* every copy runs at the current density it was sized for. The ibias pins of
* the copies share ibz or ibx, which splits evenly between their diodes.
* gmz is 400 uS with CL = 25.2 pF, because the OTAs' excess noise is near 6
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

* CL = 25.2 pF, perimeter included
xcl1   z vss  sky130_fd_pr__cap_mim_m3_1  W=29.8 L=29.8 MF=1 m=1
xcl2   z vss  sky130_fd_pr__cap_mim_m3_1  W=29.8 L=29.8 MF=1 m=1
xcl3   z vss  sky130_fd_pr__cap_mim_m3_1  W=29.8 L=29.8 MF=1 m=1
xcl4   z vss  sky130_fd_pr__cap_mim_m3_1  W=29.8 L=29.8 MF=1 m=1
xcl5   z vss  sky130_fd_pr__cap_mim_m3_1  W=29.8 L=29.8 MF=1 m=1
xcl6   z vss  sky130_fd_pr__cap_mim_m3_1  W=29.8 L=29.8 MF=1 m=1
xcl7   z vss  sky130_fd_pr__cap_mim_m3_1  W=29.8 L=29.8 MF=1 m=1
xcl8   z vss  sky130_fd_pr__cap_mim_m3_1  W=29.8 L=29.8 MF=1 m=1
xcl9   z vss  sky130_fd_pr__cap_mim_m3_1  W=29.8 L=29.8 MF=1 m=1
xcl10  z vss  sky130_fd_pr__cap_mim_m3_1  W=29.8 L=29.8 MF=1 m=1
xcl11  z vss  sky130_fd_pr__cap_mim_m3_1  W=29.8 L=29.8 MF=1 m=1
xcl12  z vss  sky130_fd_pr__cap_mim_m3_1  W=29.8 L=29.8 MF=1 m=1
xcl13  z vss  sky130_fd_pr__cap_mim_m3_1  W=29.8 L=29.8 MF=1 m=1
xcl14  z vss  sky130_fd_pr__cap_mim_m3_1  W=29.8 L=29.8 MF=1 m=1

* wire load estimate
cwz    z vss  20f

.ends ind_ground
