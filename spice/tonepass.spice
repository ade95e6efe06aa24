* ----------------------------------------------------------------------------
* tonepass.spice
* Sixth-order VDTA ladder band-pass filter, top level
* ----------------------------------------------------------------------------

.include vdta.spice
.include ind_ground.spice

.subckt tonepass vdd vss in out vcm trim3 trim2 trim1 trim0

* ----------------------------------------------------------------------------
* Bias and reference
* ----------------------------------------------------------------------------

xcore   iref vdd vss                                     bias_core
xtrim   iref trim3 trim2 trim1 trim0
+       ib_gin ib_gs ib_gl ib_l1z ib_l1x ib_l2z ib_l2x ib_l3z ib_l3x ib_buf
+       vdd vss                                          bias_trim
xvcm    vcm vdd vss                                      vcm_ref

* ----------------------------------------------------------------------------
* Source end
* ----------------------------------------------------------------------------

* Gin, about 132 uS, makes up the buffer's loss and the stronger Gs. Gs, about
* 123 uS against Gl's 100 uS, flattens the passband. A stronger Gl would too,
* but it sets the current in L2 and with it the IM3.
xgin    in vcm n1 ib_gin vdd vss                         ota_diso
xgs     vcm n1 n1 ib_gs vdd vss                          ota_diso
cwn1    n1 vss  20f

* C1, 80.4 pF less about 1 pF of node parasitics
xc1a    n1 vss  sky130_fd_pr__cap_mim_m3_1 w=97.7 l=97.7
xc1b    n1 vss  sky130_fd_pr__cap_mim_m3_1 w=97.7 l=97.7
xc1c    n1 vss  sky130_fd_pr__cap_mim_m3_1 w=97.7 l=97.7
xc1d    n1 vss  sky130_fd_pr__cap_mim_m3_1 w=97.7 l=97.7
xl1     n1 ib_l1z ib_l1x vcm vdd vss                     ind_ground

* ----------------------------------------------------------------------------
* Series branch
* ----------------------------------------------------------------------------

* ind_float is a drawn cell, so signoff supplies it with the leaf cells
xl2     n1 nm ib_l2z ib_l2x vcm vdd vss                  ind_float

* C2, 6.4 pF with its bottom plate on n3 to keep nm light
xc2     nm n3   sky130_fd_pr__cap_mim_m3_1 w=55.6 l=55.6

* ----------------------------------------------------------------------------
* Load end
* ----------------------------------------------------------------------------

xc3a    n3 vss  sky130_fd_pr__cap_mim_m3_1 w=97.7 l=97.7
xc3b    n3 vss  sky130_fd_pr__cap_mim_m3_1 w=97.7 l=97.7
xc3c    n3 vss  sky130_fd_pr__cap_mim_m3_1 w=97.7 l=97.7
xc3d    n3 vss  sky130_fd_pr__cap_mim_m3_1 w=97.7 l=97.7
xl3     n3 ib_l3z ib_l3x vcm vdd vss                     ind_ground
xgl     vcm n3 n3 ib_gl vdd vss                          ota_diso
cwn3    n3 vss  10f

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------

xbuf    n3 out ib_buf vdd vss                            buffer

.ends tonepass
