* ----------------------------------------------------------------------------
* tonepass.spice
* Sixth-order VDTA ladder band-pass filter, top level
* ----------------------------------------------------------------------------

.subckt tonepass vdd vss in out vcm trim3 trim2 trim1 trim0

* ----------------------------------------------------------------------------
* Bias and reference
* ----------------------------------------------------------------------------

xcore   iref vdd vss                                     bias_core
xtrim   iref trim3 trim2 trim1 trim0
+       ib_vcm ib_gin ib_gs ib_gl ib_l1z ib_l1x ib_l2z ib_l2x ib_l3z ib_l3x ib_buf
+       vdd vss                                          bias_trim
xvcm    vcm ib_vcm vcm_bypass vcm_timer vdd vss          vcm_ref

* ----------------------------------------------------------------------------
* Source end
* ----------------------------------------------------------------------------

* Gin, about 132 uS at the source, makes up the buffer's loss and the stronger
* Gs. Gs, about 123 uS against Gl's 100 uS, flattens the passband. A stronger
* Gl would too, but it sets the current in L2 and with it the IM3.
*
* IN is AC-coupled, so the source may sit anywhere within 0.3 V of VCM. Cin
* and Cdiv halve the swing at Gin's gates, which keeps a 250 mVpp blocker
* inside Gin's linear range, and two Gin copies make up the gain. Rin with the
* divider's 3.6 pF puts the corner near 18 kHz.
xcin    gin in  sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcdiv   gin vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xrin    gin vcm vss sky130_fd_pr__res_high_po w=0.35 l=2700
xgina   gin vcm n1 ib_gin vdd vss                        ota_diso
xginb   gin vcm n1 ib_gin vdd vss                        ota_diso
xgs     vcm n1 n1 ib_gs vdd vss                          ota_diso
cwn1    n1 vss  20f

* C1, 80.4 pF less about 1 pF of node parasitics. The inductors are drawn
* cells, so signoff supplies them with the leaf cells.
xc1a    n1 vss  sky130_fd_pr__cap_mim_m3_1 w=97.7 l=97.7
xc1b    n1 vss  sky130_fd_pr__cap_mim_m3_1 w=97.7 l=97.7
xc1c    n1 vss  sky130_fd_pr__cap_mim_m3_1 w=97.7 l=97.7
xc1d    n1 vss  sky130_fd_pr__cap_mim_m3_1 w=97.7 l=97.7
xl1     n1 ib_l1z ib_l1x vcm vdd vss                     ind_ground

* ----------------------------------------------------------------------------
* Series branch
* ----------------------------------------------------------------------------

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

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* Through Rin alone the input divider would charge from VCM for tens of us
* after power-up and pull VCM down by 1 %. The switch shorts Rin while vcm_ref
* bypasses its own filter, so the divider charges from the replica. It stands
* last because ngspice draws each device's mismatch in deck order, and a
* device placed earlier would move every later device's draw at a fixed seed.
* switch 1/0.5, gin within 8 mV of VCM as it rises and under 1 mV as it opens
xrinsw  gin vcm_bypass vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* vcm_ref's timer keeps its charge when the supply falls, and a ramp soon
* after would then find it run out, with no bypass. The reset empties it
* whenever the supply falls, so every ramp from zero gets the whole bypass.
* It stands last for the same reason as the switch.
xreset  vcm_timer vdd vss                                supply_reset

.ends tonepass
