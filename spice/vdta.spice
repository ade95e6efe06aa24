* ----------------------------------------------------------------------------
* vdta.spice
* Voltage differencing transconductance amplifier
* ----------------------------------------------------------------------------

.subckt vdta p n z xp xn ibz ibx vcm vdd vss

* z stage, gmz (p - n) into z
xz   p n z ibz vdd vss         ota_diso

* x stage, +gmx (z - vcm) out of xp, -gmx (z - vcm) out of xn
xx   z vcm xp xn ibx vdd vss   ota_sido

* wire load estimates, kept out of the leaf cells so that a drawn cell's LVS
* does not see them
cwz  z  vss  10f
cwxp xp vss  10f
cwxn xn vss  10f

.ends vdta
