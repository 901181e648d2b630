# ============================================================================
# gmc_lpf.tcl   Magic layout of the whole gm-C low-pass
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]

set cell gmc_lpf

# Floor plan, bottom row first, each row left to right. An orientation of
# Magic's getcell may follow a name: 270 turns the reference a quarter
# counterclockwise, so its short side stands in the row.
set rows {
    {xtrim xvcm:270}
    {xcmx xcmy xbias}
    {xgin xgfb xgf xgd}
}

# Metal4 lanes from the bottom of the band up. The two sides of a node lie
# side by side between two supply lanes, so each side has a quiet neighbour.
# A net's first lane takes its drops; a further lane of a supply is a shield,
# joined to the first at the left edge.
set lane_order {trim0 trim1 trim2 trim3 vcm vbn vbp vcmfbx vcmfby vss outp outn vdd xp xn vss inp inn vdd}
set pairs      {{outp outn} {xp xn} {inp inn}}

# Wiring rules (um)
set rule [dict create]
dict set rule cell_gap    2.0   ;# between the boxes of neighbouring cells
dict set rule column_step 1.4   ;# between the metal3 drops
dict set rule lane_step   1.2   ;# between the metal4 lanes
dict set rule lane_w      0.6   ;# metal4 lane
dict set rule drop_w      0.4   ;# metal3 drop
dict set rule via_offset  0.6   ;# via2 right of the via1 on the metal2 pad
dict set rule pad_clear   0.5   ;# landing pad to a cell's own upper metal
dict set rule cut_clear   0.5   ;# via1 to a contact on the same track
dict set rule end_clear   0.3   ;# via1 inside a track's end

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

proc spice_words {path} {
    if {![file readable $path]} { error "netlist $path is missing" }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    return [lmap line $lines { regexp -all -inline {\S+} $line }]
}

proc subckt_ports {path name} {
    foreach words [spice_words $path] {
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} { return [lrange $words 2 end] }
    }
    error "netlist $path holds no subcircuit $name"
}

# Instances of the top as a dict of name -> {cell {port net ...}}
proc top_instances {root top} {
    set path [file join $root netlist $top.spice]
    set found [dict create]
    set inside 0
    foreach words [spice_words $path] {
        switch -- [lindex $words 0] {
            .subckt { set inside 1; continue }
            .ends   { set inside 0; continue }
        }
        if {!$inside || ![string match x* [lindex $words 0]]} { continue }
        set child [lindex $words end]
        set nets [lrange $words 1 end-1]
        set ports [subckt_ports [file join $root netlist $child.spice] $child]
        if {[llength $ports] != [llength $nets]} {
            error "[lindex $words 0] has [llength $nets] nets for the [llength $ports] ports of $child"
        }
        set map [dict create]
        foreach port $ports net $nets { dict set map $port $net }
        dict set found [lindex $words 0] [list $child $map]
    }
    if {![dict size $found]} { error "netlist $path holds no instance" }
    return $found
}

# ----------------------------------------------------------------------------
# Cells as drawn
# ----------------------------------------------------------------------------

# Landing places, track contacts and upper metal that each cell's script
# wrote beside its GDS
proc read_access {root child} {
    set path [file join $root build gds $child.access]
    if {![file readable $path]} { error "access file $path is missing" }
    set handle [open $path]
    set found [dict create places {} cuts {} keeps {} inner {}]
    set number 0
    foreach line [split [read $handle] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set fields [list [lindex $words 0] [llength $words]]
        if {$fields eq {place 7} && [lindex $words 2] in {m1 m3}} {
            dict lappend found places [lrange $words 1 end]
        } elseif {$fields eq {cut 4}} {
            dict lappend found cuts [lrange $words 2 3]
        } elseif {$fields eq {keep 6}} {
            dict lappend found keeps [lrange $words 1 5]
        } elseif {$fields eq {inner 7} && [lindex $words 2] in {li m1}} {
            dict lappend found inner [lrange $words 1 end]
        } elseif {$words ne ""} {
            close $handle
            error "line $number of $path is not a place, cut, keep or inner label: $line"
        }
    }
    close $handle
    return $found
}

proc cell_box {child} {
    load $child
    select top cell
    set scale [internal_per_um]
    set found [lmap value [box values] { expr {double($value) / $scale} }]
    select clear
    return $found
}

proc overlaps {a b margin} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 + $margin && $bx1 < $ax2 + $margin && $ay1 < $by2 + $margin && $by1 < $ay2 + $margin}]
}

set instances [top_instances $root $cell]
set placed {}
set orients [dict create]
foreach row $rows {
    foreach entry $row {
        lassign [split $entry :] name orient
        lappend placed $name
        dict set orients $name $orient
    }
}
foreach name [dict keys $instances] {
    if {$name ni $placed} { error "instance $name of the netlist has no place in the floor plan" }
}
foreach name $placed {
    if {![dict exists $instances $name]} { error "the floor plan places $name, which the netlist lacks" }
}

new_cell $cell
set drawn [dict create]
set boxes  [dict create]
foreach child [lsort -unique [lmap name $placed { lindex [dict get $instances $name] 0 }]] {
    set gds [file join $root build gds $child.gds]
    if {![file readable $gds]} { error "GDS $gds of $child is missing" }
    gds read $gds
    dict set drawn $child [read_access $root $child]
    dict set boxes $child [cell_box $child]
}

load $cell

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# A point of a cell in the top, for the orientations that getcell takes
proc turn {orient x y} {
    switch -- $orient {
        ""      { return [list $x $y] }
        h       { return [list [expr {-$x}] $y] }
        v       { return [list $x [expr {-$y}]] }
        90      { return [list $y [expr {-$x}]] }
        180     { return [list [expr {-$x}] [expr {-$y}]] }
        270     { return [list [expr {-$y}] $x] }
        default { error "orientation $orient is not one that the floor plan knows" }
    }
}

proc turn_box {orient origin box} {
    lassign $box x1 y1 x2 y2
    lassign [turn $orient $x1 $y1] a b
    lassign [turn $orient $x2 $y2] c d
    lassign $origin dx dy
    return [list [expr {min($a, $c) + $dx}] [expr {min($b, $d) + $dy}] [expr {max($a, $c) + $dx}] [expr {max($b, $d) + $dy}]]
}

# Each instance's origin puts its cell's own coordinates into the top's.
set origins [dict create]
set block_right 0.0
set gap [dict get $rule cell_gap]
set y 0.0
foreach row $rows {
    set x 0.0
    set height 0.0
    foreach entry $row {
        lassign [split $entry :] name orient
        set child [lindex [dict get $instances $name] 0]
        lassign [turn_box $orient {0 0} [dict get $boxes $child]] x1 y1 x2 y2
        set origin [list [expr {$x - $x1}] [expr {$y - $y1}]]
        set scale [internal_per_um]
        set where [list child 0 0 parent [expr {round([lindex $origin 0] * $scale)}] [expr {round([lindex $origin 1] * $scale)}]]
        if {$orient eq ""} {
            getcell $child {*}$where
        } else {
            getcell $child $orient {*}$where
        }
        identify $name
        dict set origins $name $origin
        set block_right [expr {max($block_right, $x + $x2 - $x1)}]
        set x [expr {$x + $x2 - $x1 + $gap}]
        set height [expr {max($height, $y2 - $y1)}]
    }
    lappend row_tops [expr {$y + $height}]
    set y [expr {$y + $height + $gap}]
}

# ----------------------------------------------------------------------------
# Lanes
# ----------------------------------------------------------------------------

# The band of lanes straddles the gap between the two upper rows.
set lane_step [dict get $rule lane_step]
set band_middle [expr {[lindex $row_tops 1] + $gap / 2}]
set lane_y [dict create]
set shields {}
set index 0
foreach net $lane_order {
    set y [expr {$band_middle + ($index - ([llength $lane_order] - 1) / 2.0) * $lane_step}]
    if {[dict exists $lane_y $net]} {
        lappend shields [list $net $y]
    } else {
        dict set lane_y $net $y
    }
    incr index
}
dict for {name entry} $instances {
    dict for {port net} [lindex $entry 1] {
        if {![dict exists $lane_y $net]} { error "net $net of $name has no lane" }
    }
}

# ----------------------------------------------------------------------------
# Landings
# ----------------------------------------------------------------------------

# A drop of the level above lands on a metal1 track of the cell through a
# via1, a metal2 pad and a via2 beside it, or meets a metal3 stub of the
# cell head on. Every drop has a column of its own.
set columns {}

proc column_free {x} {
    foreach used $::columns {
        if {abs($used - $x) < [dict get $::rule column_step] - 1e-6} { return 0 }
    }
    return 1
}

# A landing on a metal1 track: the via1 at (x1, y1), the via2 at (x2, y2)
# on the column of the drop, and the metal2 pad round both
proc landing_pad {landing} {
    lassign $landing x1 y1 x2 y2
    return [list [expr {min($x1, $x2) - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {max($y1, $y2) + 0.2}]]
}

proc landing_free {landing cuts keeps} {
    lassign $landing x1 y1
    foreach spot $cuts {
        lassign $spot cx cy
        if {abs($cx - $x1) < [dict get $::rule cut_clear] + 0.15 && abs($cy - $y1) < [dict get $::rule cut_clear] + 0.15} {
            return 0
        }
    }
    set pad [landing_pad $landing]
    foreach keep $keeps {
        lassign $keep layer a b c d
        if {$layer in {m2 via1 via2 m3 via3} && [overlaps $pad [list $a $b $c $d] [dict get $::rule pad_clear]]} {
            return 0
        }
    }
    return 1
}

# Landings along a metal1 track (top coordinates). On a track that runs
# across, the via2 sits right of the via1 and the drop leaves from it; on a
# track that runs up, the via2 sits above or below the via1, toward the lane.
proc track_landings {box cuts keeps lane} {
    lassign $box x1 y1 x2 y2
    set offset [dict get $::rule via_offset]
    set end [expr {[dict get $::rule end_clear] + 0.15}]
    set found {}
    if {$x2 - $x1 >= $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2}]
        for {set x [expr {$x1 + $end}]} {$x <= $x2 - $end} {set x [expr {$x + 0.1}]} {
            set landing [list $x $y [expr {$x + $offset}] $y]
            if {[landing_free $landing $cuts $keeps]} { lappend found $landing }
        }
    } else {
        set x [expr {($x1 + $x2) / 2}]
        set step [expr {$lane > ($y1 + $y2) / 2 ? $offset : -$offset}]
        for {set y [expr {$y1 + $end}]} {$y <= $y2 - $end} {set y [expr {$y + 0.1}]} {
            set landing [list $x $y $x [expr {$y + $step}]]
            if {[landing_free $landing $cuts $keeps]} { lappend found $landing }
        }
    }
    return $found
}

# Shield joins take the first columns at the left edge
set joins [dict create]
set x [expr {[dict get $rule column_step] / 2}]
foreach entry $shields {
    lassign $entry net y
    if {![dict exists $joins $net]} {
        dict set joins $net $x
        lappend columns $x
        set x [expr {$x + [dict get $rule column_step]}]
    }
}

# One landing per instance and port, nearest its lane
set drops {}
foreach name $placed {
    lassign [dict get $instances $name] child map
    set orient [dict get $orients $name]
    set origin [dict get $origins $name]
    set drawn_cell [dict get $drawn $child]
    set cuts {}
    foreach spot [dict get $drawn_cell cuts] {
        lassign $spot cx cy
        lassign [turn_box $orient $origin [list $cx $cy $cx $cy]] a b
        lappend cuts [list $a $b]
    }
    set keeps [lmap keep [dict get $drawn_cell keeps] {
        list [lindex $keep 0] {*}[turn_box $orient $origin [lrange $keep 1 4]]
    }]
    dict for {port net} $map {
        set lane [dict get $lane_y $net]
        set choices {}
        foreach place [dict get $drawn_cell places] {
            if {[lindex $place 0] ne $port} { continue }
            set box [turn_box $orient $origin [lrange $place 2 5]]
            switch -- [lindex $place 1] {
                m3 {
                    lassign $box x1 y1 x2 y2
                    set x [expr {($x1 + $x2) / 2}]
                    set y [expr {$lane > $y2 ? $y2 : $y1}]
                    lappend choices [list [expr {abs($y - $lane)}] stub [list $x $y $x $y]]
                }
                m1 {
                    foreach landing [track_landings $box $cuts $keeps $lane] {
                        lappend choices [list [expr {abs([lindex $landing 3] - $lane)}] track $landing]
                    }
                }
            }
        }
        set chosen ""
        foreach choice [lsort -real -index 0 $choices] {
            if {[column_free [lindex $choice 2 2]]} { set chosen $choice; break }
        }
        if {$chosen eq ""} { error "no free landing for port $port ($net) of $name" }
        lassign $chosen distance kind landing
        lappend columns [lindex $landing 2]
        lappend drops [list $net $kind $landing $name]
    }
}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

proc square {layer cx cy half} {
    rect $layer [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
}

set extent [dict create]
set half_drop [expr {[dict get $rule drop_w] / 2}]
set half_lane [expr {[dict get $rule lane_w] / 2}]
foreach drop $drops {
    lassign $drop net kind landing name
    lassign $landing via_x via_y x y
    set lane [dict get $lane_y $net]
    if {$kind eq "track"} {
        rect m2 {*}[landing_pad $landing]
        square via1 $via_x $via_y 0.15
        square via2 $x $y 0.15
    }
    rect m3 [expr {$x - $half_drop}] [expr {min($y, $lane) - $half_drop}] [expr {$x + $half_drop}] [expr {max($y, $lane) + $half_drop}]
    square via3 $x $lane 0.2
    dict lappend extent $net $x
}

# Both sides of a pair run the same length
foreach pair $pairs {
    set xs [concat {*}[lmap net $pair { dict get $extent $net }]]
    foreach net $pair { dict set extent $net $xs }
}

set ports [subckt_ports [file join $root netlist $cell.spice] $cell]
dict for {net xs} $extent {
    set left [expr {[tcl::mathfunc::min {*}$xs] - $half_lane}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + $half_lane}]
    if {$net in $ports} { set left 0.0 }
    set lane [dict get $lane_y $net]
    rect m4 $left [expr {$lane - $half_lane}] $right [expr {$lane + $half_lane}]
    lappend ::labels [list $net m4 $left [expr {$lane - $half_lane}] [expr {$left + 1.0}] [expr {$lane + $half_lane}]]
}

# Shields span the block and drop to their net's first lane
foreach entry $shields {
    lassign $entry net y
    set x [dict get $joins $net]
    set lane [dict get $lane_y $net]
    rect m4 0.0 [expr {$y - $half_lane}] $block_right [expr {$y + $half_lane}]
    rect m3 [expr {$x - $half_drop}] [expr {min($y, $lane) - $half_drop}] [expr {$x + $half_drop}] [expr {max($y, $lane) + $half_drop}]
    square via3 $x $y 0.2
    square via3 $x $lane 0.2
    if {$net ni $ports} { error "shield lane $net is not a supply port" }
}

# ----------------------------------------------------------------------------
# Ports and inner nets
# ----------------------------------------------------------------------------

port_labels $ports 0.0
net_labels [lsort [lmap net [dict keys $extent] { if {$net in $ports} continue; set net }]] 0.0

# Each cell's inner nets are labelled again in the top as INSTANCE_NET, the
# name a flat extraction gives them, because only the top's labels survive
# flattening and every net of the block needs a name for its nodeset.
foreach name $placed {
    lassign [dict get $instances $name] child map
    foreach entry [dict get $drawn $child inner] {
        lassign $entry net layer
        lassign [turn_box [dict get $orients $name] [dict get $origins $name] [lrange $entry 2 5]] x1 y1 x2 y2
        box values [um $x1] [um $y1] [um $x2] [um $y2]
        label ${name}_$net c $layer
    }
}
finish $cell $root
quit -noprompt
