# ============================================================================
# lib.tcl   placement patterns shared by the Magic layout scripts
# ============================================================================

package require json

# Routing pitch (um)
set ::track_h     0.30   ;# metal1 track height
set ::track_pitch 0.70   ;# metal1 track pitch
set ::sd_w        0.60   ;# source and drain strip beside a gate
set ::unit_gap    0.60   ;# diffusion gap between units
set ::head_h      2.20   ;# poly resistor contact head, room for its cuts
set ::bar_gap     2.00   ;# gap between resistor bars
set ::bar_w       1.41   ;# resistor bar width unless a row gives its own

set ::tracks       {}
set ::tracks_drawn 0
set ::labels       {}
set ::inner_labels {}
set ::access       {}
set ::track_cuts   {}
set ::keepouts     {}
set ::upper_layers {m2 via1 via2 m3 via3 m4 via4 m5 mimcap mimcc}

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

proc sizes_read {path cell} {
    if {![file readable $path]} { error "sizes file $path is missing" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} all]} { error "sizes file $path is not JSON: $all" }
    if {![dict exists $all $cell]} { error "sizes file $path has no cell $cell" }
    return [dict get $all $cell]
}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

proc um {value} { return [format %.3fum $value] }

# Magic's internal units in one um, for commands that take no um suffix
proc internal_per_um {} { return [expr {round(1.0 / [cif scale out])}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    if {$layer in $::upper_layers} {
        lappend ::keepouts [list $layer $x1 $y1 $x2 $y2]
    }
}

proc cut {layer cx cy} {
    set half [expr {$layer eq "mcon" ? 0.085 : 0.15}]
    rect $layer [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
}

proc new_cell {name} {
    drc off
    snap internal
    cellname rename (UNNAMED) $name
    edit
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------

# Every metal1 track is drawn once the right end of its block is known. A
# track is drawn only once, so a block beside another can end its own tracks.
proc track {net y} {
    lappend ::tracks [list $net $y]
}

proc channel {nets base direction} {
    set found {}
    set index 0
    foreach net $nets {
        if {$direction > 0} {
            set y [expr {$base + $index * $::track_pitch}]
        } else {
            set y [expr {$base - $::track_h - $index * $::track_pitch}]
        }
        dict set found $net $y
        track $net $y
        incr index
    }
    return $found
}

proc tap_to_track {cx y_from y_track} {
    set top [expr {$y_track + $::track_h}]
    rect li [expr {$cx - 0.15}] [expr {min($y_from, $y_track)}] [expr {$cx + 0.15}] [expr {max($y_from, $top)}]
    cut mcon $cx [expr {$y_track + $::track_h / 2}]
    lappend ::track_cuts [list $cx [expr {$y_track + $::track_h / 2}]]
}

proc draw_tracks {left right rails rail_left} {
    foreach entry [lrange $::tracks $::tracks_drawn end] {
        lassign $entry net y
        set start [expr {$net in $rails ? $rail_left : $left}]
        rect m1 $start $y $right [expr {$y + $::track_h}]
        access $net m1 $start $y $right [expr {$y + $::track_h}]
    }
    set ::tracks_drawn [llength $::tracks]
}

# A place where the level above may land on a net, written beside the GDS
proc access {net layer x1 y1 x2 y2} {
    lappend ::access [list $net $layer $x1 $y1 $x2 $y2]
}

# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------

# One unit is {left right gate}. A common-centroid row repeats A B B A, one
# group for each two copies of a device, with a dummy at each end. The second
# half of every group is mirrored.
proc abba {rail copies source_a drain_a drain_b source_b gate_a gate_b} {
    if {$copies < 2 || $copies % 2} { error "a common-centroid row needs an even count of copies, not $copies" }
    set units [list [list $rail $rail $rail]]
    for {set group 0} {$group < $copies / 2} {incr group} {
        lappend units [list $source_a $drain_a $gate_a] [list $source_b $drain_b $gate_b] \
                      [list $drain_b $source_b $gate_b] [list $drain_a $source_a $gate_a]
    }
    lappend units [list $rail $rail $rail]
    return $units
}

# A mirrored row places each device of the list once in order and once
# flipped in reverse order, for each two copies, so every device has its
# centroid at the middle of the row. A device is {source drain gate}.
# An odd count of copies works for four devices only. Their last three
# copies fill the middle of the row round a dummy, in an order that centres
# all four, the right half flipped, and the pairs of copies stand either side.
set ::odd_middle {0 2 1 3 1 3 - 0 2 2 3 0 1}   ;# A C B D B D dummy A C C D A B

proc mirrored {rail copies devices} {
    set odd [expr {$copies % 2}]
    if {$copies < 2} { error "a mirrored row needs two copies or more, not $copies" }
    if {$odd && [llength $devices] != 4} {
        error "a mirrored row of an odd count of copies needs four devices, not [llength $devices]"
    }
    set flipped [lmap device [lreverse $devices] {
        lassign $device source drain gate
        list $drain $source $gate
    }]

    set units [list [list $rail $rail $rail]]
    if {!$odd} {
        for {set group 0} {$group < $copies / 2} {incr group} {
            lappend units {*}$devices {*}$flipped
        }
    } else {
        set pairs [expr {($copies - 3) / 2}]
        for {set group 0} {$group < $pairs} {incr group} {
            lappend units {*}$devices
        }
        set half [expr {[llength $::odd_middle] / 2}]
        set index 0
        foreach slot $::odd_middle {
            if {$slot eq "-"} {
                lappend units [list $rail $rail $rail]
            } elseif {$index < $half} {
                lappend units [lindex $devices $slot]
            } else {
                lassign [lindex $devices $slot] source drain gate
                lappend units [list $drain $source $gate]
            }
            incr index
        }
        for {set group 0} {$group < $pairs} {incr group} {
            lappend units {*}$flipped
        }
    }
    lappend units [list $rail $rail $rail]
    return $units
}

proc mos_row {type x0 bottom w l units gate_nets sd_nets} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set gate_count [llength $gate_nets]
    set y0 [expr {$bottom + 1.6 + $::track_pitch * ($gate_count - 1)}]
    set y1 [expr {$y0 + $w}]
    set gates [channel $gate_nets [expr {$y0 - 1.3}] -1]
    set drains [channel $sd_nets [expr {$y1 + 0.6}] 1]

    set x $x0
    foreach unit $units {
        lassign $unit left right gate
        set gate_x [expr {$x + $::sd_w}]
        set end [expr {$gate_x + $l + $::sd_w}]

        # device
        rect $diff $x $y0 $end $y1
        rect poly $gate_x [expr {$y0 - 0.9}] [expr {$gate_x + $l}] [expr {$y1 + 0.2}]
        rect $contact [expr {$x + 0.2}] [expr {$y0 + 0.2}] [expr {$x + 0.4}] [expr {$y1 - 0.2}]
        rect $contact [expr {$end - 0.4}] [expr {$y0 + 0.2}] [expr {$end - 0.2}] [expr {$y1 - 0.2}]

        # source and drain
        tap_to_track [expr {$x + 0.3}] [expr {$y0 + 0.1}] [dict get $drains $left]
        tap_to_track [expr {$end - 0.3}] [expr {$y0 + 0.1}] [dict get $drains $right]

        # gate
        set center [expr {$gate_x + $l / 2.0}]
        rect pc [expr {$center - 0.17}] [expr {$y0 - 0.8}] [expr {$center + 0.17}] [expr {$y0 - 0.46}]
        rect li [expr {$center - 0.2}] [expr {$y0 - 0.83}] [expr {$center + 0.2}] [expr {$y0 - 0.43}]
        tap_to_track $center [expr {$y0 - 0.6}] [dict get $gates $gate]

        set x [expr {$end + $::unit_gap}]
    }
    set top [expr {$y1 + 0.6 + $::track_pitch * ([llength $sd_nets] - 1) + $::track_h}]
    return [dict create bottom $bottom top $top right [expr {$x - $::unit_gap}]]
}

# ----------------------------------------------------------------------------
# Resistor rows
# ----------------------------------------------------------------------------

# One bar is {bottom top}. Heads on the same bottom net are joined in local
# interconnect, a bottom head on the rail drops to the guard ring, and top
# heads go to the tracks above. A bottom net that also has a track above
# rises to it in the gap right of its last bar.
proc resistor_row {x0 bottom length bars top_nets rail ring_top {width ""}} {
    if {$width eq ""} { set width $::bar_w }
    set drawn [expr {$length - 0.16}]
    set y0 [expr {$bottom + $::head_h}]
    set y1 [expr {$y0 + $drawn}]
    set tops [channel $top_nets [resistor_tracks_base $bottom $length] 1]

    set x $x0
    set heads {}
    foreach bar $bars {
        lassign $bar low high
        set end [expr {$x + $width}]
        rect xpres $x $y0 $end $y1
        rect xpc $x $bottom $end $y0
        rect xpc $x $y1 $end [expr {$y1 + $::head_h}]
        rect li $x $bottom $end $y0
        rect li $x $y1 $end [expr {$y1 + $::head_h}]
        tap_to_track [expr {$x + $width / 2}] [expr {$y1 + 0.1}] [dict get $tops $high]
        if {$low eq $rail} {
            set center [expr {$x + $width / 2}]
            rect li [expr {$center - 0.15}] [expr {$ring_top - 0.1}] [expr {$center + 0.15}] [expr {$bottom + 0.1}]
        } else {
            dict lappend heads $low $x
        }
        set x [expr {$end + $::bar_gap}]
    }
    dict for {net starts} $heads {
        set end [expr {[lindex $starts end] + $width}]
        if {[dict exists $tops $net]} {
            set riser [expr {$end + $::bar_gap / 2}]
            set end [expr {$riser + 0.15}]
            tap_to_track $riser $bottom [dict get $tops $net]
        }
        rect li [lindex $starts 0] $bottom $end [expr {$bottom + 0.4}]
        if {[lsearch -index 0 $::labels $net] < 0} {
            lappend ::labels [list $net li [lindex $starts 0] $bottom $end [expr {$bottom + 0.4}]]
        }
    }
    set top [expr {$y1 + $::head_h + 0.6 + $::track_pitch * ([llength $top_nets] - 1) + $::track_h}]
    return [dict create bottom $bottom top $top right [expr {$x - $::bar_gap}]]
}

# Lowest top track of a resistor row on the bottom, for bars of the length
proc resistor_tracks_base {bottom length} {
    return [expr {$bottom + $::head_h + ($length - 0.16) + $::head_h + 0.6}]
}

# ----------------------------------------------------------------------------
# Straps between rows
# ----------------------------------------------------------------------------

proc strap {x net} {
    set ys {}
    foreach entry $::tracks {
        lassign $entry name y
        if {$name eq $net} { lappend ys $y }
    }
    if {[llength $ys] < 2} { error "net $net has [llength $ys] track, so nothing to strap" }
    set ys [lsort -real $ys]
    rect m2 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + $::track_h + 0.2}]
    foreach y $ys {
        cut via1 $x [expr {$y + $::track_h / 2}]
    }
}

# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------

# A tap ring of 0.6 um with a contact strip all round, local interconnect on
# top, and metal1 down its left side where the rail tracks land.
proc tap_ring {tap contact x1 y1 x2 y2} {
    set sides [list [list $x1 $y1 $x2 [expr {$y1 + 0.6}]] [list $x1 [expr {$y2 - 0.6}] $x2 $y2] \
                    [list $x1 $y1 [expr {$x1 + 0.6}] $y2] [list [expr {$x2 - 0.6}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        rect $tap $a $b $c $d
    }
    foreach side $sides {
        lassign $side a b c d
        rect $contact [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
        rect li [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }
    rect mcon [expr {$x1 + 0.215}] [expr {$y1 + 0.3}] [expr {$x1 + 0.385}] [expr {$y2 - 0.3}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x1 + 0.5}] [expr {$y2 - 0.1}]
}

# A tap strip across a ring keeps every device within the latch-up distance
# of a tap (LU.2, LU.3).
proc tap_strip {type x1 x2 y} {
    set tap [expr {$type eq "p" ? "psd" : "nsd"}]
    set contact [expr {$type eq "p" ? "psc" : "nsc"}]
    rect $tap $x1 $y $x2 [expr {$y + 0.6}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.4}]
    rect li [expr {$x1 + 0.1}] [expr {$y + 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.5}]
    return [expr {$y + 0.6}]
}

proc ptap_ring {x1 y1 x2 y2 net} {
    tap_ring psd psc $x1 $y1 $x2 $y2
    lappend ::labels [list $net m1 [expr {$x1 + 0.1}] [expr {$y1 + 1.0}] [expr {$x1 + 0.5}] [expr {$y1 + 1.4}]]
}

proc ntap_ring {x1 y1 x2 y2 net} {
    rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    tap_ring nsd nsc $x1 $y1 $x2 $y2
    lappend ::labels [list $net m1 [expr {$x1 + 0.1}] [expr {$y1 + 1.0}] [expr {$x1 + 0.5}] [expr {$y1 + 1.4}]]
}

# ----------------------------------------------------------------------------
# Ports and output
# ----------------------------------------------------------------------------

# A net without a label of its own is labelled on the first of its tracks.
proc label_net {net left} {
    set spot [lsearch -index 0 -inline $::labels $net]
    if {$spot eq ""} {
        set entry [lsearch -index 0 -inline $::tracks $net]
        if {$entry eq ""} { error "net $net has no track and no label" }
        set y [lindex $entry 1]
        set spot [list $net m1 $left $y [expr {$left + 0.3}] [expr {$y + $::track_h}]]
    }
    lassign $spot name layer a b c d
    box values [um $a] [um $b] [um $c] [um $d]
    label $name c $layer
    return $spot
}

proc port_labels {ports left} {
    set index 1
    foreach net $ports {
        label_net $net $left
        port make $index
        incr index
    }
}

# Inner nets keep their names through extraction
proc net_labels {nets left} {
    foreach net $nets {
        lappend ::inner_labels [label_net $net $left]
    }
}

# Magic reports contacts it could not cut only as feedback, so such a GDS is
# removed, and make sees the missing file.
proc finish {cell root} {
    select top cell
    set out [file join $root build gds $cell.gds]
    file mkdir [file dirname $out]
    write_access [file join $root build gds $cell.access] $cell
    gds write $out
    if {[feedback count] > 0} {
        file delete $out
        puts stderr "error: [feedback count] problems writing $cell, so no GDS was kept"
    }
}

# Access file: one line per landing place, contact on a track and piece of
# upper metal, in um
proc write_access {path cell} {
    set handle [open $path w]
    foreach entry $::access {
        lassign $entry net layer a b c d
        puts $handle [format "place %s %s %.3f %.3f %.3f %.3f" $net $layer $a $b $c $d]
    }
    foreach spot $::track_cuts {
        puts $handle [format "cut mcon %.3f %.3f" {*}$spot]
    }
    foreach entry $::keepouts {
        puts $handle [format "keep %s %.3f %.3f %.3f %.3f" {*}$entry]
    }
    foreach entry $::inner_labels {
        puts $handle [format "inner %s %s %.3f %.3f %.3f %.3f" {*}$entry]
    }
    close $handle
}
