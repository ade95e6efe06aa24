# ----------------------------------------------------------------------------
# units.tcl
# Placement procedures shared by the inductor scripts
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Pitches and clearances, um
# ----------------------------------------------------------------------------

set grid        0.005
set wire        0.14
set pitch       0.6
set device_gap  0.3
set row_gap     0.35
set ring_gap    1.0
set well_gap    1.0
set ota_gap     3.0
set mim_gap     1.5

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc ongrid {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc um {value} {
    return [format %.3fum [ongrid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.32
    square m2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.225}] [expr {$y - 0.16}] [expr {$x + 0.225}] [expr {$y + 0.16}]
    square m3 $x $y 0.45
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square m3 $x $y 0.5
    square m4 $x $y 0.5
    square via3 $x $y 0.32
}

proc mcon {x y} {
    square m1 $x $y 0.32
    square viali $x $y 0.17
}

# vertical m1 and horizontal m2 of the wire width
proc vwire {x y1 y2} {
    global wire
    set half [expr {$wire / 2.0}]
    rect m1 [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc hwire {y x1 x2} {
    global wire
    set half [expr {$wire / 2.0}]
    rect m2 [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# the kit's tap ring on the box's centre line
proc ring {x1 y1 x2 y2 contact diffusion} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    tech unlock *
    sky130::guard_ring_draw $contact $diffusion
    tech revert
}

# a straight run of the same tap, which keeps every device near a tap
proc strip {x1 x2 y contact diffusion} {
    set y1 [expr {$y - 0.085}]
    set y2 [expr {$y + 0.085}]
    tech unlock *
    rect li $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.3}] $y1 [expr {$x2 - 0.3}] $y2
    rect $diffusion $x1 $y1 $x2 $y2
    tech revert
}

proc label_port {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------

# A device cell is one unit, or k fingers of it, with a gate contact on top
# of each finger and metal on all three terminals. Cells are made first,
# since the generator moves the edit cell.

proc cell_for {model w l {fingers 1}} {
    global cell_of
    set key "$model $w $l $fingers"
    if {![info exists cell_of($key)]} {
        set cell_of($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf $fingers m 1 guard 0 topc 1 botc 0 \
            full_metal 1 viasrc 100 viadrn 100 viagate 100]
    }
    return $cell_of($key)
}

# x of each source and drain stripe from the cell's centre, sources at the
# even places
proc stripes {l fingers} {
    set pitch [expr {$l + 0.29}]
    set xs {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend xs [expr {($k - $fingers / 2.0) * $pitch}]
    }
    return $xs
}

# rows as lists of {cell model w l drain gate source side fingers}, on the
# cell's nets
proc resolve {ota} {
    global devices rows pins
    array set pin $pins($ota)
    foreach {name model w l drain gate source} $devices($ota) {
        set spec($name) [list $model $w $l $drain $gate $source]
    }
    set resolved {}
    foreach row $rows($ota) {
        set expanded {}
        foreach token $row {
            if {[regexp {^(\w+)\*(\d+)$} $token -> name count]} {
                lappend expanded {*}[lrepeat $count $name]
            } else {
                lappend expanded $token
            }
        }
        set parts [split [string map {| \x01} $expanded] \x01]
        switch [llength $parts] {
            1 { set halves [list C [lindex $parts 0]] }
            2 { set halves [list L [lindex $parts 0] R [lindex $parts 1]] }
            3 { set halves [list L [lindex $parts 0] C [lindex $parts 1] R [lindex $parts 2]] }
        }
        set entries {}
        foreach {side tokens} $halves {
            set count [llength $tokens]
            for {set i 0} {$i < $count} {incr i} {
                set token [lindex $tokens $i]
                set fingers 1
                regexp {^(\w+)/(\d+)$} $token -> token fingers
                if {$token eq "D"} {
                    if {$i > 0 && [lindex $tokens [expr {$i - 1}]] ne "D"} {
                        set j [expr {$i - 1}]
                    } elseif {$i < $count - 1 && [lindex $tokens [expr {$i + 1}]] ne "D"} {
                        set j [expr {$i + 1}]
                    } else {
                        set j [expr {$i - 1}]
                        while {[lindex $tokens $j] eq "D"} { incr j -1 }
                    }
                    lassign $spec([lindex [split [lindex $tokens $j] /] 0]) model w l
                    set rail [expr {[string match n* $model] ? "vss" : "vdd"}]
                    set nets [list $rail $rail $rail]
                } else {
                    lassign $spec($token) model w l drain gate source
                    set nets {}
                    foreach net [list $drain $gate $source] {
                        lappend nets [expr {[info exists pin($net)] ? $pin($net) : "$ota.$net"}]
                    }
                }
                lappend entries [list [cell_for $model $w $l $fingers] $model $w $l {*}$nets $side $fingers]
            }
        }
        lappend resolved $entries
    }
    return $resolved
}

# Orders a channel's nets so that a quiet net (a rail, a tail or a bias
# line) lies between any two signal nets, which keeps the antiphase drains of
# a pair from coupling.
proc interleave {nets} {
    global quiet
    set signals {}
    set others {}
    foreach net $nets {
        if {[lindex [split $net .] end] in $quiet} { lappend others $net } else { lappend signals $net }
    }
    set order {}
    while {[llength $signals] || [llength $others]} {
        if {[llength $signals]} {
            lappend order [lindex $signals 0]
            set signals [lrange $signals 1 end]
        }
        if {[llength $others]} {
            lappend order [lindex $others 0]
            set others [lrange $others 1 end]
        }
    }
    return $order
}

# size of a cell as Magic bounds it, um
proc measure {cell} {
    global size_of
    if {![info exists size_of($cell)]} {
        box 0 0 0 0
        getcell $cell child 0 0
        lassign [box values] x1 y1 x2 y2
        delete
        set unit [expr {[cif scale out] * 1.0}]
        set size_of($cell) [list [expr {($x2 - $x1) * $unit}] [expr {($y2 - $y1) * $unit}] \
            [expr {$y1 * $unit}] [expr {$y2 * $unit}]]
    }
    return $size_of($cell)
}

# ----------------------------------------------------------------------------
# One OTA inside its guard ring
# ----------------------------------------------------------------------------

# Each row has a channel of m2 tracks below it for sources and drains, and
# one above it for gates. Terminals drop to their track in m1. A net used in
# more than one channel, or a pin, gets an m1 trunk in the margin on the side
# of its devices, which keeps the tracks of each half short. Returns the
# ring's box and the x of each pin's trunk.

proc ota {name x0 y0} {
    global pitch device_gap row_gap ring_gap well_gap wire pins
    set entries [resolve $name]
    set nrows [llength $entries]
    set pin_nets {}
    foreach net [dict values $pins($name)] {
        if {$net ni $pin_nets} { lappend pin_nets $net }
    }

    # row widths
    set width 0
    for {set r 0} {$r < $nrows} {incr r} {
        array unset span_of
        array set span_of {L 0 R 0 C 0}
        foreach entry [lindex $entries $r] {
            lassign [measure [lindex $entry 0]] cw ch
            set side [lindex $entry 7]
            set span_of($side) [expr {$span_of($side) + $cw + $device_gap}]
        }
        set spans($r) [array get span_of]
        set total [expr {$span_of(L) + $span_of(C) + $span_of(R)}]
        set width [expr {max($width, $total - $device_gap)}]
    }

    # device centres from the rows' left edge, and the channels' nets
    set parts {}
    set hits {}
    for {set r 0} {$r < $nrows} {incr r} {
        array set span_of $spans($r)
        array set next [list L 0 R [expr {$width - $span_of(R) + $device_gap}] \
            C [expr {($width - $span_of(C) + $device_gap) / 2.0}]]
        set sd {}
        set gates {}
        set centres {}
        foreach entry [lindex $entries $r] {
            lassign $entry cell model w l drain gate source side fingers
            lassign [measure $cell] cw ch
            set cx [ongrid [expr {$next($side) + $cw / 2.0}]]
            set next($side) [expr {$next($side) + $cw + $device_gap}]
            lappend centres $cx
            foreach dx [stripes $l $fingers] net [lrepeat [expr {$fingers / 2 + 1}] $source $drain] {
                if {$dx eq ""} { break }
                if {$net ni $sd} { lappend sd $net }
                dict lappend hits $net [expr {$cx + $dx}]
            }
            if {$gate ni $gates} { lappend gates $gate }
            dict lappend hits $gate $cx
            if {[string match n* $model]} { set last_n $r }
        }
        set centre($r) $centres
        lappend parts [interleave $sd] [interleave $gates]
    }

    # trunks, each on the side of its devices' mean, pins outermost
    set trunks $pin_nets
    foreach part $parts {
        foreach net $part {
            if {$net in $trunks} { continue }
            set uses 0
            foreach other $parts { if {$net in $other} { incr uses } }
            if {$uses > 1} { lappend trunks $net }
        }
    }
    set left {}
    set right {}
    foreach net $trunks {
        set xs [dict get $hits $net]
        set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        if {$mean < $width / 2.0} { lappend left $net } else { set right [linsert $right 0 $net] }
    }
    set trunk_x {}
    set x [expr {$x0 + $ring_gap}]
    foreach net $left {
        dict set trunk_x $net $x
        set x [expr {$x + $pitch}]
    }
    set rows_x [expr {$x + $well_gap}]
    set x [expr {$rows_x + $width + $well_gap + $pitch}]
    foreach net $right {
        dict set trunk_x $net $x
        set x [expr {$x + $pitch}]
    }
    set right_edge [expr {max($x - $pitch + $ring_gap, $rows_x + $width + 2 * $ring_gap)}]

    # tracks and rows from the bottom up
    set y [expr {$y0 + $ring_gap}]
    set part_y {}
    set strips {}
    for {set r 0} {$r < $nrows} {incr r} {
        if {$r == $last_n + 1} {
            set y [expr {$y + $well_gap}]
            set well_y $y
            set y [expr {$y + $well_gap}]
        } elseif {$r > 0} {
            set y [expr {$y + $well_gap / 2.0}]
            lappend strips [list $y [expr {$r > $last_n}]]
            set y [expr {$y + $well_gap / 2.0}]
        }
        set tracks {}
        foreach net [lindex $parts [expr {2 * $r}]] {
            dict set tracks $net $y
            set y [expr {$y + $pitch}]
        }
        lappend part_y $tracks
        set row_y($r) [expr {$y - $pitch / 2.0 + $row_gap}]
        set height 0
        foreach entry [lindex $entries $r] {
            lassign [measure [lindex $entry 0]] w h
            set height [expr {max($height, $h)}]
        }
        set y [expr {$row_y($r) + $height + $row_gap + $pitch / 2.0}]
        set tracks {}
        foreach net [lindex $parts [expr {2 * $r + 1}]] {
            dict set tracks $net $y
            set y [expr {$y + $pitch}]
        }
        lappend part_y $tracks
    }
    set top [expr {$y - $pitch + 2 * $ring_gap}]

    # devices and their drops
    set vias {}
    for {set r 0} {$r < $nrows} {incr r} {
        set sd [lindex $part_y [expr {2 * $r}]]
        set gates [lindex $part_y [expr {2 * $r + 1}]]
        foreach entry [lindex $entries $r] cx $centre($r) {
            lassign $entry cell model w l drain gate source side fingers
            lassign [measure $cell] cw ch low high
            set ox [ongrid [expr {$rows_x + $cx}]]
            set oy [ongrid [expr {$row_y($r) - $low}]]
            box [um $ox] [um $oy] [um $ox] [um $oy]
            getcell $cell child 0 0
            foreach dx [stripes $l $fingers] net [lrepeat [expr {$fingers / 2 + 1}] $source $drain] {
                if {$dx eq ""} { break }
                set tx [ongrid [expr {$ox + $dx}]]
                set ty [dict get $sd $net]
                vwire $tx $ty [expr {$oy - $wire / 2.0}]
                lappend vias [list [expr {2 * $r}] $net $tx]
            }

            # one gate contact a finger, strapped in m1
            set gy [expr {$oy + $high - 0.105}]
            if {$fingers > 1} {
                set reach [expr {($fingers - 1) / 2.0 * ($l + 0.29)}]
                rect m1 [expr {$ox - $reach}] [expr {$gy - $wire / 2.0}] [expr {$ox + $reach}] [expr {$gy + $wire / 2.0}]
            }
            set ty [dict get $gates $gate]
            vwire $ox $gy $ty
            lappend vias [list [expr {2 * $r + 1}] $gate $ox]
        }
    }

    # tracks
    set xs {}
    set span {}
    foreach via $vias {
        lassign $via part net x
        dict lappend xs "$part $net" $x
    }
    dict for {key list} $xs {
        lassign $key part net
        set y [dict get [lindex $part_y $part] $net]
        if {[dict exists $trunk_x $net]} {
            lappend list [dict get $trunk_x $net]
            dict lappend span $net $y
        }
        set list [lsort -real -unique $list]
        hwire $y [lindex $list 0] [lindex $list end]
        foreach x $list { via1 $x $y }
    }

    # trunks, pins run on down through the ring
    dict for {net x} $trunk_x {
        set ys [lsort -real [dict get $span $net]]
        set low [expr {$net in $pin_nets ? $y0 - 0.5 : [lindex $ys 0]}]
        vwire $x $low [lindex $ys end]
    }

    # guard ring, and the well with its own tap ring
    ring $x0 $y0 $right_edge $top psc psd
    set vss_x [dict get $trunk_x vss]
    mcon $vss_x $y0
    set well_x [expr {$rows_x - $well_gap / 2.0}]
    set well_right [expr {$rows_x + $width + $well_gap / 2.0}]
    set well_top [expr {$top - 2 * $ring_gap + $well_gap / 2.0}]
    ring $well_x $well_y $well_right $well_top nsc nsd
    rect nwell [expr {$well_x - 0.5}] [expr {$well_y - 0.5}] [expr {$well_right + 0.5}] [expr {$well_top + 0.5}]
    foreach strip $strips {
        lassign $strip y in_well
        if {$in_well} {
            strip $well_x $well_right $y nsc nsd
        } else {
            strip $x0 $right_edge $y psc psd
            if {$y > [lindex [dict get $span vss] 0]} { mcon $vss_x $y }
        }
    }
    set tie_x [expr {[dict get $trunk_x vdd] < $rows_x ? $well_x : $well_right}]
    for {set part [expr {2 * ($last_n + 1)}]} {$part < [llength $part_y]} {incr part} {
        set tracks [lindex $part_y $part]
        if {[dict exists $tracks vdd]} {
            mcon $tie_x [dict get $tracks vdd]
            via1 $tie_x [dict get $tracks vdd]
        }
    }

    set result [dict create box [list $x0 $y0 $right_edge $top]]
    foreach net $pin_nets { dict set result trunk $net [dict get $trunk_x $net] }
    return $result
}

# ----------------------------------------------------------------------------
# Pin tracks under a row of OTAs
# ----------------------------------------------------------------------------

# One m2 track a net, from y = -1 down, joining the trunks of every OTA that
# has the net. Each net but those listed in unlabelled gets a port label on
# its track. Returns the track's y of each net.

proc pin_tracks {order otas {unlabelled {}}} {
    global pitch
    set y -1.0
    foreach net $order {
        dict set track_y $net $y
        set y [expr {$y - $pitch}]
    }
    foreach net $order {
        set ty [dict get $track_y $net]
        set xs {}
        foreach ota $otas {
            if {[dict exists $ota trunk $net]} {
                set x [dict get $ota trunk $net]
                vwire $x $ty -0.5
                via1 $x $ty
                lappend xs $x
            }
        }
        set xs [lsort -real $xs]
        hwire $ty [lindex $xs 0] [lindex $xs end]
        if {$net ni $unlabelled} {
            label_port $net m2 [lindex $xs 0] $ty
        }
    }
    return $track_y
}

# ----------------------------------------------------------------------------
# MIM array
# ----------------------------------------------------------------------------

# Units of one MIM cell on a grid of slots (column and row) from x0 and the
# vss track's y plus 1 um. The bottom plates share one plane of m3, joined
# down to the vss track; the top plates join in m4, each to the unit below,
# the lowest row on a bus under the array. Returns the top plates' bus over
# the highest row, which the caller extends to its own strap.

proc mim_array {cell x0 slots vss_y vss_trunks} {
    global mim_gap
    box 0 0 0 0
    getcell $cell child 0 0
    lassign [box values] m1x m1y m2x m2y
    delete
    set unit [expr {[cif scale out] * 1.0}]
    set mim_w [expr {($m2x - $m1x) * $unit}]
    set mim_h [expr {($m2y - $m1y) * $unit}]
    set pitch_x [expr {$mim_w + $mim_gap}]
    set pitch_y [expr {$mim_h + $mim_gap}]
    set array_y [ongrid [expr {$vss_y + 1.0}]]

    # The generator brings each bottom plate up to a strip of m4 at the
    # unit's right edge, so the top plate's m4 sits 0.73 um left of centre
    # and straps never cross that strip.
    set plate_dx -0.73

    # units, with a strap of m4 to the unit below
    set top_row 0
    foreach {column row} $slots {
        set cx($column,$row) [ongrid [expr {$x0 + $column * $pitch_x + $mim_w / 2.0}]]
        set cy($column,$row) [ongrid [expr {$array_y + $row * $pitch_y + $mim_h / 2.0}]]
        set top_row [expr {max($top_row, $row)}]
    }
    foreach {column row} $slots {
        set x $cx($column,$row)
        set y $cy($column,$row)
        box [um $x] [um $y] [um $x] [um $y]
        getcell $cell child 0 0
        rect m3 [expr {$x - $pitch_x / 2.0}] [expr {$y - $pitch_y / 2.0}] [expr {$x + $pitch_x / 2.0}] [expr {$y + $pitch_y / 2.0}]
        set px [expr {$x + $plate_dx}]
        if {[info exists cy($column,[expr {$row - 1}])]} {
            rect m4 [expr {$px - 3}] [expr {$y - $pitch_y}] [expr {$px + 3}] $y
        }
    }

    # bottom plates down to the vss track under the lowest row
    set plane_left Inf
    set plane_right -Inf
    foreach {column row} $slots {
        if {$row > 0} { continue }
        set x $cx($column,$row)
        rect m3 [expr {$x - $pitch_x / 2.0}] [expr {$vss_y - 0.3}] [expr {$x + $pitch_x / 2.0}] $cy($column,$row)
        set plane_left [expr {min($plane_left, $x - $pitch_x / 2.0)}]
        set plane_right [expr {max($plane_right, $x + $pitch_x / 2.0)}]
    }
    set vss_lo [expr {min([tcl::mathfunc::min {*}$vss_trunks], $plane_left + 1.0)}]
    set vss_hi [expr {max([tcl::mathfunc::max {*}$vss_trunks], $plane_right - 1.0)}]
    hwire $vss_y $vss_lo $vss_hi
    for {set x [expr {$plane_left + 1.0}]} {$x < $plane_right - 1.0} {set x [expr {$x + 10.0}]} {
        set clear 1
        foreach trunk $vss_trunks { if {abs($x - $trunk) < 1.0} { set clear 0 } }
        if {$clear} { via2 $x $vss_y }
    }

    # Top plates join on a bus of m4 under the lowest row, over the bottom
    # plates, and on a second bus over the highest row. Each bus keeps 0.3 um
    # from the units' bottom plate strips.
    set low_bus [list [expr {$array_y - 0.9}] [expr {$array_y - 0.3}]]
    set high_bus [list [expr {$array_y + $top_row * $pitch_y + $mim_h + 0.3}] [expr {$array_y + $top_row * $pitch_y + $mim_h + 1.3}]]
    set low_left {}
    set low_right {}
    set high_left {}
    set high_right {}
    foreach {column row} $slots {
        set px [expr {$cx($column,$row) + $plate_dx}]
        if {$row == 0} {
            rect m4 [expr {$px - 3}] [lindex $low_bus 0] [expr {$px + 3}] $cy($column,$row)
            lappend low_left [expr {$px - 3}]
            lappend low_right [expr {$px + 3}]
        }
        if {$row == $top_row} {
            rect m4 [expr {$px - 3}] $cy($column,$row) [expr {$px + 3}] [lindex $high_bus 1]
            lappend high_left [expr {$px - 3}]
            lappend high_right [expr {$px + 3}]
        }
    }
    rect m4 [tcl::mathfunc::min {*}$low_left] [lindex $low_bus 0] [tcl::mathfunc::max {*}$low_right] [lindex $low_bus 1]
    set left [tcl::mathfunc::min {*}$high_left]
    set right [tcl::mathfunc::max {*}$high_right]
    rect m4 $left [lindex $high_bus 0] $right [lindex $high_bus 1]
    return [dict create y $high_bus x [list $left $right]]
}
