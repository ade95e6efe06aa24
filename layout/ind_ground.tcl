# ----------------------------------------------------------------------------
# ind_ground.tcl
# Drawn grounded inductor, VDTA and CL
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------------

# The OTAs' unit devices and rows are shared with the floating inductor's script.
source [file join [file dirname [info script]] ota_devices.tcl]

# OTA pins on the cell's nets. The xp output of each gmx copy is spent into
# vdd, so its cascode drains share the vdd trunk.
array set pins {
    diso {inp p  inn vcm  out z     ibias ibz vdd vdd vss vss}
    sido {in  z  ref vcm  outp vdd outn p  ibias ibx vdd vdd vss vss}
}

# Nets that carry no signal of their own, by their name inside the OTA
set quiet {vss vdd sa sb vcp vcn ibias vx vf1 vf2 vr1 vr2 vr3}

# OTAs from left to right, the gmz copies first
set order {diso diso diso diso sido sido sido sido sido sido}

# MIM units of CL, top plate on z and bottom plate on vss, on a grid of
# column and row from the lower left corner of the first ota_diso. Two rows
# of eight cover the NMOS rows of the four gmz copies and stop below their
# PMOS mirrors. Units of 27 um hold 23.6 pF in the kit's model, and Magic's
# fringe and straps on z bring CL to about 25.2 pF.
set mim_size    27.0
set mim_slots {
    0 0  1 0  2 0  3 0  4 0  5 0  6 0  7 0
    0 1  1 1  2 1  3 1  4 1  5 1  6 1  7 1
}

# Shunt resistor from z to vss, res_high_po_0p35 units in series at the right
# end of the row. Its loss term 1/(omega CL Rp) falls as R C rises, which
# holds the loss of the fast part and of the slow part at 105 C apart less
# than a series resistor of CL would.
set shunt_units   14
set shunt_length  93.0

source [file join [file dirname [info script]] units.tcl]

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

drc off
snap internal
foreach ota {diso sido} { resolve $ota }
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $mim_size l $mim_size nx 1 ny 1]
set shunt [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l $shunt_length nx $shunt_units guard 0]

load ind_ground
select top cell
edit
box values 0 0 0 0

set otas {}
set x 0
foreach kind $order {
    set ota [ota $kind $x 0]
    lappend otas $ota
    set x [expr {[lindex [dict get $ota box] 2] + $ota_gap}]
}
set first_sido [lindex $otas [lsearch $order sido]]
set last [lindex $otas end]

# pin tracks under the row
set track_y [pin_tracks {vss vdd ibz ibx z vcm p} $otas {z}]

# CL over the gmz copies
set vss_trunks {}
foreach ota $otas { lappend vss_trunks [dict get $ota trunk vss] }
set bus [mim_array $mim 0 $mim_slots [dict get $track_y vss] $vss_trunks]

# ----------------------------------------------------------------------------
# Top plates to z
# ----------------------------------------------------------------------------

# The z trunk of the first gmx copy runs on up past its ring, where a via
# stack takes it to m4 and a strap down to the top plates' bus.
set z_x [dict get $first_sido trunk z]
set tie_y [expr {[lindex [dict get $first_sido box] 3] + 1.5}]
vwire $z_x 0 $tie_y
via1 $z_x $tie_y
via2 $z_x $tie_y
via3 $z_x $tie_y
lassign [dict get $bus y] bus_low bus_high
set bus_right [lindex [dict get $bus x] 1]
rect m4 [expr {$z_x - 1.5}] $bus_low [expr {$z_x + 1.5}] [expr {$tie_y + 0.25}]
rect m4 $bus_right $bus_low [expr {$z_x + 1.5}] $bus_high

# ----------------------------------------------------------------------------
# Shunt resistor
# ----------------------------------------------------------------------------

# The units are joined head to head in m1, top and bottom in turn, so both
# ends of the chain sit at the bottom: the first on the z track, the last on
# the vss track. Heads are 0.83 um apart and reach 2.05 um past the body.
lassign [measure $shunt] shunt_w shunt_h
set shunt_x [ongrid [expr {[lindex [dict get $last box] 2] + $ota_gap + $shunt_w / 2.0}]]
set shunt_y [ongrid [expr {0.5 + $shunt_h / 2.0}]]
box [um $shunt_x] [um $shunt_y] [um $shunt_x] [um $shunt_y]
getcell $shunt child 0 0

set heads {}
for {set k 0} {$k < $shunt_units} {incr k} {
    lappend heads [expr {$shunt_x + ($k - ($shunt_units - 1) / 2.0) * 0.83}]
}
set head_top [expr {$shunt_y + $shunt_length / 2.0 + 1.0}]
set head_bottom [expr {$shunt_y - $shunt_length / 2.0 - 1.0}]
for {set k 0} {$k < $shunt_units - 1} {incr k} {
    set y [expr {$k % 2 ? $head_bottom : $head_top}]
    rect m1 [expr {[lindex $heads $k] - 0.125}] [expr {$y - 0.2}] [expr {[lindex $heads [expr {$k + 1}]] + 0.125}] [expr {$y + 0.2}]
}

# chain ends down to their tracks
foreach net {z vss} x [list [lindex $heads 0] [lindex $heads end]] {
    set ty [dict get $track_y $net]
    vwire $x $ty $head_bottom
    via1 $x $ty
    hwire $ty [dict get $last trunk $net] $x
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
file mkdir build/gds
gds write build/gds/ind_ground.gds
quit -noprompt
