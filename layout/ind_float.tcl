# ----------------------------------------------------------------------------
# ind_float.tcl
# Drawn floating inductor, VDTA and CL2
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------------

# The OTAs' unit devices and rows are shared with the grounded inductor's script.
source [file join [file dirname [info script]] ota_devices.tcl]

# OTA pins on the cell's nets
array set pins {
    diso {inp p  inn n    out z     ibias ibz vdd vdd vss vss}
    sido {in  z  ref vcm  outp n outn p  ibias ibx vdd vdd vss vss}
}

# Nets that carry no signal of their own, by their name inside the OTA
set quiet {vss vdd sa sb vcp vcn ibias vx vf1 vf2 vr1 vr2 vr3}

# MIM units of CL2, top plate on z and bottom plate on vss. Slots are
# column and row on a grid from the lower left corner of ota_diso. The array
# covers ota_diso and the tails of ota_sido, since a bottom plate over the
# signal rows of ota_sido costs more loss than one over ota_diso. The units
# are drawn smaller than the 29.8 um of a fringeless 19.8 pF, because Magic
# extracts about 0.9 pF of fringe and straps on z.
set mim_size    29.1
set mim_slots {
    0 0  0 1  0 2  0 3
    1 0  1 1  1 2  1 3
    2 0  3 0  2 3
}

# Shunt resistor from z to vss, res_high_po_0p35 units in series right of
# ota_sido. Its loss term 1/(omega CL2 Rp) falls as R C rises, where a
# series resistor's term rose with it.
set shunt_units   18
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

load ind_float
select top cell
edit
box values 0 0 0 0

set diso [ota diso 0 0]
lassign [dict get $diso box] x1 y1 x2 y2
set sido [ota sido [expr {$x2 + $ota_gap}] 0]
lassign [dict get $sido box] x3 y3 x4 y4

# pin tracks under the two OTAs
set track_y [pin_tracks {vss vdd ibz ibx z vcm p n} [list $diso $sido] {z}]

# CL2 over the OTAs
set vss_trunks [list [dict get $diso trunk vss] [dict get $sido trunk vss]]
set bus [mim_array $mim $x1 $mim_slots [dict get $track_y vss] $vss_trunks]

# ----------------------------------------------------------------------------
# Top plates to z
# ----------------------------------------------------------------------------

# The z trunk of ota_sido runs on up past its ring, where a via stack takes
# it to m4 and a strap up to the top plates' bus.
set z_x [dict get $sido trunk z]
set tie_y [expr {$y4 + 1.5}]
vwire $z_x 0 $tie_y
via1 $z_x $tie_y
via2 $z_x $tie_y
via3 $z_x $tie_y
lassign [dict get $bus y] bus_low bus_high
lassign [dict get $bus x] bus_left bus_right
rect m4 [expr {$z_x - 1.5}] [expr {$tie_y - 0.25}] [expr {$z_x + 1.5}] $bus_high
rect m4 $bus_left $bus_low [expr {$z_x + 1.5}] $bus_high

# ----------------------------------------------------------------------------
# Shunt resistor
# ----------------------------------------------------------------------------

# The units are joined head to head in m1, top and bottom in turn, so both
# ends of the chain sit at the bottom: the first on the z track, the last on
# the vss track. Heads are 0.83 um apart and reach 2.05 um past the body.
lassign [measure $shunt] shunt_w shunt_h
set shunt_x [ongrid [expr {$x4 + $ota_gap + $shunt_w / 2.0}]]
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
    hwire $ty [dict get $sido trunk $net] $x
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
file mkdir build/gds
gds write build/gds/ind_float.gds
quit -noprompt
