* ----------------------------------------------------------------------------
* ind_float.spice
* Floating VDTA inductor between p and n
* ----------------------------------------------------------------------------

.subckt ind_float p n ibz ibx vcm vdd vss

* core, xn back to p and xp to n
xcore  p n z n p ibz ibx vcm vdd vss   vdta

* CL2 = 19.8 pF, perimeter included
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

* wire load estimates
cwz    z vss  20f
cwn    n vss  20f

.ends ind_float
