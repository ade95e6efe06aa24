* ----------------------------------------------------------------------------
* vdta.spice
* Voltage differencing transconductance amplifier
* ----------------------------------------------------------------------------

.subckt vdta p n z xp xn ibz ibx vcm vdd vss

* z stage, gmz (p - n) into z
xz   p n z ibz vdd vss         ota_diso

* x stage, +gmx (z - vcm) out of xp, -gmx (z - vcm) out of xn
xx   z vcm xp xn ibx vdd vss   ota_sido

.ends vdta
