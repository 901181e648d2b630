# ============================================================================
# gmc_trim_array.tcl   Magic layout of the binary MIM trim arrays
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]

set cell  gmc_trim_array
set sizes [sizes_read [file join $root design gmc_lpf sizes.json] $cell]
new_cell $cell

set unit     [dict get $sizes unit]
set switch   [dict get $sizes switch]
set c1_float [dict get $sizes c1_float]
set c2_float [dict get $sizes c2_float]
set ground   [dict get $sizes ground]

foreach part [list $unit $c1_float $c2_float $ground] {
    if {[dict get $part w] != [dict get $part l] || [dict get $part m] != 1} {
        error "every capacitor is drawn as one square plate"
    }
}
if {[dict get $switch m] != 1} { error "each switch finger is drawn as one device" }

# Bit k of C2 has 2^k units on each side, C1 twice that, as in the netlist.
set bits  4
set side  [dict get $unit w]
set share {x 2 y 1}

# Active units of each array, columns by rows
set c1_cols 6
set c1_rows 10
set c2_cols 6
set c2_rows 5

# Unit pitch. A plate tab with its via2 reaches 0.75 um left of the plate,
# and unrelated metal3 must stay 1.34 um from a MIM (capm.11).
set pitch_x    [expr {$side + 2.16}]
set pitch_y    [expr {$side + 1.66}]
set slot_pitch 0.8
set bus_pitch  0.8

# Top plate wiring. A strip runs down the middle of each row gap, clear of
# the bottom plates on both sides, and each unit's strap reaches over only
# a short length of its own plate.
set strip_w       0.4
set unit_contact  2.0
set fixed_contact 4.0
set line_w        0.6

# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

proc square {layer cx cy half} {
    rect $layer [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
}

proc via {layer cx cy} {
    square $layer $cx $cy [dict get {via1 0.15 via2 0.15 via3 0.2 via4 0.6} $layer]
}

# One MIM: metal3 bottom plate and capm. The top plate is reached only by
# narrow metal4 straps, because Magic counts metal4 over a MIM's own bottom
# plate as wiring capacitance and capm does not shield it.
proc mim {x y size} {
    set x2 [expr {$x + $size}]
    set y2 [expr {$y + $size}]
    rect m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x2 + 0.14}] [expr {$y2 + 0.14}]
    rect mimcap $x $y $x2 $y2
}

# A row of capm contacts under metal4 that overlaps it by 0.05 um. The box
# must stay 0.08 um inside the capm (capm.4).
proc top_contact {x1 y1 x2 y2} {
    rect m4 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect mimcc $x1 $y1 $x2 $y2
}

# A bottom-plate tab left of the plate, with a via2 onto a metal2 track whose
# bottom edge is at y. Returns the x of the via.
proc plate_tab {x y} {
    rect m3 [expr {$x - 0.75}] [expr {$y - 0.1}] [expr {$x - 0.1}] [expr {$y + 0.5}]
    via via2 [expr {$x - 0.5}] [expr {$y + 0.2}]
    return [expr {$x - 0.5}]
}

# A dummy's tab carries a via3 up to its own top plate, and a via2 down to
# its track unless the dummy is bridged to its neighbours in metal3.
proc dummy_tie {x y} {
    rect m3 [expr {$x - 0.75}] [expr {$y - 0.1}] [expr {$x - 0.1}] [expr {$y + 1.1}]
    rect m4 [expr {$x - 0.75}] [expr {$y + 0.5}] [expr {$x + 0.1}] [expr {$y + 1.1}]
    via via3 [expr {$x - 0.5}] [expr {$y + 0.8}]
    top_contact [expr {$x + 0.08}] [expr {$y + 0.55}] [expr {$x + 0.4}] [expr {$y + 1.05}]
}

proc dummy_tab {x y} {
    dummy_tie $x $y
    return [track_tab $x $y]
}

# In the arrays the tracks are metal1, which couples less to the plates
# above than metal2 does. Each via2 steps down through a via1 beside it on
# a metal2 pad, because the kit's deck refuses the two stacked.
proc step_down {x y side} {
    set x1 [expr {$x + $side * 0.6}]
    rect m2 [expr {min($x, $x1) - 0.2}] $y [expr {max($x, $x1) + 0.2}] [expr {$y + 0.4}]
    via via1 $x1 [expr {$y + 0.2}]
}

proc track_tab {x y} {
    set via_x [plate_tab $x $y]
    step_down $via_x $y -1
    return [expr {$via_x - 0.6}]
}

# Facing tabs in the 2.2 um gap between a lower capacitor and an upper one
# join each bottom plate to the other's top plate, for a floating pair of
# opposite orientation.
proc crossed_pair {x lower_top size} {
    set upper_bottom [expr {$lower_top + 2.2}]
    set up   [expr {$x + 0.2 * $size}]
    set down [expr {$x + 0.7 * $size}]

    rect m3 $up $lower_top [expr {$up + 1.0}] [expr {$lower_top + 0.8}]
    rect m4 [expr {$up + 0.2}] [expr {$lower_top + 0.2}] [expr {$up + 0.8}] [expr {$upper_bottom + 0.2}]
    via via3 [expr {$up + 0.5}] [expr {$lower_top + 0.45}]
    top_contact [expr {$up + 0.25}] [expr {$upper_bottom + 0.08}] [expr {$up + 0.75}] [expr {$upper_bottom + 0.45}]

    rect m3 $down [expr {$upper_bottom - 0.8}] [expr {$down + 1.0}] $upper_bottom
    rect m4 [expr {$down + 0.2}] [expr {$lower_top - 0.2}] [expr {$down + 0.8}] [expr {$upper_bottom - 0.2}]
    via via3 [expr {$down + 0.5}] [expr {$upper_bottom - 0.45}]
    top_contact [expr {$down + 0.25}] [expr {$lower_top - 0.45}] [expr {$down + 0.75}] [expr {$lower_top - 0.08}]
}

# ----------------------------------------------------------------------------
# Unit placement
# ----------------------------------------------------------------------------

proc trailing_zeros {value} {
    set count 0
    while {$value % 2 == 0} {
        set value [expr {$value / 2}]
        incr count
    }
    return $count
}

# Mirror pairs of an active block, about its centre, nearest first
proc mirror_pairs {cols rows} {
    set pairs {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            set mirror [list [expr {$cols - 1 - $col}] [expr {$rows - 1 - $row}]]
            if {[lindex $mirror 1] * $cols + [lindex $mirror 0] <= $row * $cols + $col} { continue }
            set dx [expr {$col - ($cols - 1) / 2.0}]
            set dy [expr {$row - ($rows - 1) / 2.0}]
            lappend pairs [list [expr {$dx * $dx + $dy * $dy}] [expr {atan2($dy, $dx)}] [list $col $row] $mirror]
        }
    }
    return [lmap pair [lsort -real -index 0 [lsort -real -index 1 $pairs]] { lrange $pair 2 3 }]
}

# Every net's units sit in mirror pairs about the array centre, so each has
# its centroid there. Rank r of the pairs goes to bit (bits - 1 - trailing
# zeros of r), which spreads each bit from the middle to the edge. C1 puts
# the p side on one colour of a checkerboard and the n side on the other. C2
# has no such colouring of its pairs, so its bit 0 takes the centre pair, one
# unit a side, and the other slots give the p side and the n side a pair
# each, next in rank.
proc place_units {node cols rows bits} {
    set pairs [mirror_pairs $cols $rows]
    set grid {}
    if {$node eq "x"} {
        set even {}
        set odd {}
        foreach pair $pairs {
            lassign [lindex $pair 0] col row
            if {($col + $row) % 2} { lappend odd $pair } else { lappend even $pair }
        }
        for {set rank 1} {$rank <= [llength $even]} {incr rank} {
            set bit [expr {$bits - 1 - [trailing_zeros $rank]}]
            foreach pair [list [lindex $even $rank-1] [lindex $odd $rank-1]] sense {p n} {
                foreach spot $pair { dict set grid $spot [list $bit $sense] }
            }
        }
    } else {
        lassign $pairs centre
        dict set grid [lindex $centre 0] {0 p}
        dict set grid [lindex $centre 1] {0 n}
        for {set slot 1} {2 * $slot < [llength $pairs]} {incr slot} {
            set bit [expr {$bits - 1 - [trailing_zeros $slot]}]
            set senses [expr {$slot % 2 ? {p n} : {n p}}]
            foreach pair [lrange $pairs [expr {2 * $slot - 1}] [expr {2 * $slot}]] sense $senses {
                foreach spot $pair { dict set grid $spot [list $bit $sense] }
            }
        }
    }
    return $grid
}

proc check_units {node grid bits share} {
    set counts {}
    dict for {spot entry} $grid { dict incr counts $entry }
    for {set bit 0} {$bit < $bits} {incr bit} {
        foreach sense {p n} {
            set want [expr {$share * 2 ** $bit}]
            set have [expr {[dict exists $counts [list $bit $sense]] ? [dict get $counts [list $bit $sense]] : 0}]
            if {$have != $want} { error "bit $bit of side $node$sense has $have units, not $want" }
        }
    }
}

proc unit_map {grid cols rows} {
    set lines {}
    for {set row [expr {$rows + 1}]} {$row >= 0} {incr row -1} {
        set line {}
        for {set col 0} {$col <= $cols + 1} {incr col} {
            set spot [list [expr {$col - 1}] [expr {$row - 1}]]
            if {[dict exists $grid $spot]} {
                append line " [join [dict get $grid $spot] {}]"
            } else {
                append line "  d"
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Unit arrays
# ----------------------------------------------------------------------------

# An array of cols x rows active units inside a ring of dummies. Metal4
# strips in the row gaps carry the top plates, the p node in even gaps and
# the n node in odd ones, to metal5 buses right of the array. Each row has a
# metal1 track for each bottom plate net in it, under the plates, that
# leaves the array on the side named by exit.
proc unit_array {node x0 y0 cols rows grid exit} {
    global side pitch_x pitch_y strip_w unit_contact slot_pitch
    set top_p ${node}p
    set top_n ${node}n
    set all_cols [expr {$cols + 2}]
    set all_rows [expr {$rows + 2}]
    set right [expr {$x0 + ($all_cols - 1) * $pitch_x + $side}]
    set buses [dict create $top_p [expr {$right + 1.8}] $top_n [expr {$right + 5.0}]]
    set gap_mid [expr {($pitch_y + $side) / 2}]
    set half [expr {$strip_w / 2}]
    set inset [expr {($side - $unit_contact) / 2}]

    # The dummies of the column far from the channel share their vss tracks
    # with the dummy rows through metal3 bridges, so no vss track runs under
    # the active units.
    set far_col [expr {$exit eq "right" ? 0 : $all_cols - 1}]
    set far_x [expr {$x0 + $far_col * $pitch_x + $side / 2}]
    for {set gap 0} {$gap < $all_rows - 1} {incr gap} {
        set y [expr {$y0 + $gap * $pitch_y}]
        rect m3 [expr {$far_x - 0.25}] [expr {$y + $side}] [expr {$far_x + 0.25}] [expr {$y + $pitch_y}]
    }

    set vias {}
    set reach {}
    for {set row 0} {$row < $all_rows} {incr row} {
        set y [expr {$y0 + $row * $pitch_y}]
        for {set col 0} {$col < $all_cols} {incr col} {
            set x [expr {$x0 + $col * $pitch_x}]
            mim $x $y $side
            set spot [list [expr {$col - 1}] [expr {$row - 1}]]
            if {![dict exists $grid $spot]} {
                if {$col == $far_col && $row > 0 && $row < $all_rows - 1} {
                    dummy_tie $x [expr {$y + 0.4}]
                } else {
                    dict lappend vias [list $row vss] [dummy_tab $x [expr {$y + 0.4}]]
                }
                continue
            }
            lassign [dict get $grid $spot] bit sense
            set slot [expr {1 + 2 * $bit + ($sense eq "n")}]
            dict lappend vias [list $row u$node$bit$sense] [track_tab $x [expr {$y + 0.4 + $slot * $slot_pitch}]]

            # top plate to the strip below or above
            set from [expr {$x + $inset}]
            set to [expr {$from + $unit_contact}]
            set below [expr {($row - 1) % 2 ? $top_n : $top_p}]
            set gap [expr {$below eq "$node$sense" ? $row - 1 : $row}]
            if {![dict exists $reach $gap] || [dict get $reach $gap] > $from} { dict set reach $gap $from }
            if {$below eq "$node$sense"} {
                top_contact $from [expr {$y + 0.08}] $to [expr {$y + 0.4}]
                rect m4 [expr {$from - 0.05}] [expr {$y - $pitch_y + $gap_mid}] [expr {$to + 0.05}] [expr {$y + 0.45}]
            } else {
                top_contact $from [expr {$y + $side - 0.4}] $to [expr {$y + $side - 0.08}]
                rect m4 [expr {$from - 0.05}] [expr {$y + $side - 0.45}] [expr {$to + 0.05}] [expr {$y + $gap_mid}]
            }
        }
    }

    # top plate strips
    set strips {}
    for {set gap 0} {$gap < $all_rows - 1} {incr gap} {
        set mid [expr {$y0 + $gap * $pitch_y + $gap_mid}]
        set net [expr {$gap % 2 ? $top_n : $top_p}]
        set bus [dict get $buses $net]
        set left [expr {[dict get $reach $gap] - 0.05}]
        rect m4 $left [expr {$mid - $half}] [expr {$bus + 0.7}] [expr {$mid + $half}]
        rect m4 [expr {$bus - 0.7}] [expr {$mid - 0.7}] [expr {$bus + 0.7}] [expr {$mid + 0.7}]
        via via4 $bus $mid
        dict lappend strips $net $mid
    }

    # bottom plate tracks
    set tracks {}
    dict for {key xs} $vias {
        lassign $key row net
        set y [expr {$y0 + $row * $pitch_y + 0.4 + [slot_of $net] * $slot_pitch}]
        set xs [lsort -real $xs]
        set far [expr {$exit eq "right" ? [lindex $xs 0] - 0.25 : [lindex $xs end] + 0.25}]
        lappend tracks [list $net $y $far]
    }
    return [dict create buses $buses tracks $tracks strips $strips]
}

proc slot_of {net} {
    if {$net eq "vss"} { return 0 }
    regexp {^u[xy](\d)([pn])$} $net -> bit sense
    return [expr {1 + 2 * $bit + ($sense eq "n")}]
}

# A metal5 bus right of the array from the top strip down to the lowest
# strip, or further down to bottom. Returns its box.
proc m5_bus {array net {bottom ""}} {
    set x [dict get $array buses $net]
    set mids [lsort -real [dict get $array strips $net]]
    set low [expr {[lindex $mids 0] - 0.8}]
    if {$bottom ne ""} { set low [expr {min($low, $bottom)}] }
    set box [list [expr {$x - 0.8}] $low [expr {$x + 0.8}] [expr {[lindex $mids end] + 0.8}]]
    rect m5 {*}$box
    return $box
}

# A metal4 line from inside a fixed capacitor's plate out to the via4 on a
# bus at bus_x, with capm contacts over the first length um of the plate.
proc fixed_line {x y size mid bus_x length} {
    set half [expr {$::line_w / 2}]
    if {$mid - $half < $y + 0.13 || $mid + $half > $y + $size - 0.13} {
        error "a top plate line at $mid misses the plate at $y"
    }
    set inner [expr {$bus_x > $x ? $x + $size - $length : $x + $length}]
    set outer [expr {$bus_x > $x ? $x + $size - 0.08 : $x + 0.08}]
    top_contact [expr {min($inner, $outer)}] [expr {$mid - $half + 0.05}] [expr {max($inner, $outer)}] [expr {$mid + $half - 0.05}]
    rect m4 [expr {min($inner, $bus_x)}] [expr {$mid - $half}] [expr {max($inner, $bus_x)}] [expr {$mid + $half}]
    rect m4 [expr {$bus_x - 0.7}] [expr {$mid - 0.7}] [expr {$bus_x + 0.7}] [expr {$mid + 0.7}]
    via via4 $bus_x $mid
}

# ----------------------------------------------------------------------------
# Switch rows
# ----------------------------------------------------------------------------

# Each bit's p and n fingers alternate in mirrored groups. A bit of one unit
# a side gets one finger of each.
proc switch_units {node bits share} {
    set units [list {vss vss vss}]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set copies [expr {$share * 2 ** $bit}]
        set pair [list [list vss u$node${bit}p trim$bit] [list vss u$node${bit}n trim$bit]]
        if {$copies == 1} {
            lappend units {*}$pair
        } else {
            lappend units {*}[lrange [mirrored vss $copies $pair] 1 end-1]
        }
    }
    lappend units {vss vss vss}
    return $units
}

proc plate_nets {node first last} {
    set nets {}
    for {set bit $first} {$bit <= $last} {incr bit} {
        lappend nets u$node${bit}p u$node${bit}n
    }
    return $nets
}

proc trim_nets {first last} {
    set nets {}
    for {set bit $last} {$bit >= $first} {incr bit -1} { lappend nets trim$bit }
    return $nets
}

set w [dict get $switch w]
set l [dict get $switch l]
set x0 1.2

set wide_units [switch_units x $bits [dict get $share x]]
set top_bit [expr {$bits - 1}]
set msb_units [lsearch -all -inline -regexp $wide_units "trim$top_bit|^vss vss vss"]
set lsb_units [lsearch -all -inline -not -regexp $wide_units "trim$top_bit"]

set rows [list [mos_row n $x0 1.1 $w $l $msb_units [list vss trim$top_bit] \
    [concat vss [plate_nets x $top_bit $top_bit]]]]
set strips [list [expr {[dict get [lindex $rows end] top] + 0.5}]]
lappend rows [mos_row n $x0 [expr {[lindex $strips end] + 1.1}] $w $l $lsb_units \
    [concat vss [trim_nets 0 [expr {$bits - 2}]]] [concat vss [plate_nets x 0 [expr {$bits - 2}]]]]
lappend strips [expr {[dict get [lindex $rows end] top] + 0.5}]
lappend rows [mos_row n $x0 [expr {[lindex $strips end] + 1.1}] $w $l [switch_units y $bits [dict get $share y]] \
    [concat vss [trim_nets 0 $top_bit]] [concat vss [plate_nets y 0 $top_bit]]]

set rows_right 0
foreach row $rows { set rows_right [expr {max($rows_right, [dict get $row right])}] }
set block_top [expr {[dict get [lindex $rows end] top] + 0.9}]

# ----------------------------------------------------------------------------
# Arrays and bus channel
# ----------------------------------------------------------------------------

set c1 [place_units x $c1_cols $c1_rows $bits]
set c2 [place_units y $c2_cols $c2_rows $bits]
check_units x $c1 $bits [dict get $share x]
check_units y $c2 $bits [dict get $share y]
puts "C1 units\n[unit_map $c1 $c1_cols $c1_rows]"
puts "C2 units\n[unit_map $c2 $c2_cols $c2_rows]"

# The channel between the arrays holds a metal3 bus for each bottom plate
# net, C1's on the left, vss, then C2's. C1's top plate buses stand between
# C1 and the channel.
set c1_x0 1.0
set c1_right [expr {$c1_x0 + ($c1_cols + 1) * $pitch_x + $side}]
set bus_nets [concat [plate_nets x 0 $top_bit] vss [plate_nets y 0 $top_bit]]
set bus_x {}
set x [expr {$c1_right + 7.2}]
foreach net $bus_nets {
    dict set bus_x $net $x
    set x [expr {$x + $bus_pitch}]
}
set c2_x0 [expr {$x - $bus_pitch + 0.2 + 1.6}]
set c2_right [expr {$c2_x0 + ($c2_cols + 1) * $pitch_x + $side}]

# Fixed capacitors below C2. C1's four stand in two rows with the grounded
# ones on the left, by the channel; C2's stand in a column under its buses.
set c1_side [dict get $c1_float w]
set c2_side [dict get $c2_float w]
set ground_side [dict get $ground w]
set row_h [expr {max($ground_side, $c1_side)}]
set fixed_bottom [expr {$block_top + 2.0}]
set fixed_top [expr {$fixed_bottom + 2 * $row_h + 2.2}]

# The tops of the arrays are level
set rise [expr {($c1_rows - $c2_rows) * $pitch_y}]
set c2_y0 [expr {max($block_top + 2.0 + $rise, $fixed_top + 2.5)}]
set c1_y0 [expr {$c2_y0 - $rise}]

set array_x [unit_array x $c1_x0 $c1_y0 $c1_cols $c1_rows $c1 right]
set array_y [unit_array y $c2_x0 $c2_y0 $c2_cols $c2_rows $c2 left]

# ----------------------------------------------------------------------------
# Bottom plate tracks and buses
# ----------------------------------------------------------------------------

set bus_top {}
foreach array [list $array_x $array_y] side_name {right left} {
    foreach track [dict get $array tracks] {
        lassign $track net y far
        set bus [dict get $bus_x $net]
        if {$side_name eq "right"} {
            rect m1 $far $y [expr {$bus + 0.2}] [expr {$y + 0.4}]
        } else {
            rect m1 [expr {$bus - 0.2}] $y $far [expr {$y + 0.4}]
        }
        via via2 $bus [expr {$y + 0.2}]
        step_down $bus $y [expr {$side_name eq "right" ? -1 : 1}]
        if {![dict exists $bus_top $net] || [dict get $bus_top $net] < $y + 0.4} {
            dict set bus_top $net [expr {$y + 0.4}]
        }
    }
}

# Each bus drops to its own track in the switch rows, through a via2 and a
# via1 side by side on a metal2 pad.
set block_right [expr {[dict get $bus_x [lindex $bus_nets end]] + 0.4}]
foreach net $bus_nets {
    set entry [lsearch -index 0 -inline [lreverse $::tracks] $net]
    set y [lindex $entry 1]
    set bus [dict get $bus_x $net]
    set mid [expr {$y + $::track_h / 2}]
    rect m3 [expr {$bus - 0.2}] [expr {$y - 0.05}] [expr {$bus + 0.2}] [dict get $bus_top $net]
    rect m2 [expr {$bus - 0.9}] [expr {$mid - 0.2}] [expr {$bus + 0.2}] [expr {$mid + 0.2}]
    via via2 $bus $mid
    via via1 [expr {$bus - 0.6}] $mid
}

# ----------------------------------------------------------------------------
# Switch tracks, straps and ring
# ----------------------------------------------------------------------------

set x [expr {$rows_right + 1.0}]
for {set bit 0} {$bit < $bits} {incr bit} {
    strap $x trim$bit
    set x [expr {$x + 0.8}]
}
if {$x > [dict get $bus_x [lindex $bus_nets 0]] - 1.5} { error "the switch rows run into the bus channel" }
draw_tracks 0.9 $block_right {vss} 0.1
set ring_right [expr {$block_right + 0.9}]
ptap_ring 0 0 $ring_right $block_top vss
foreach y $strips {
    tap_strip p 0 $ring_right $y
}

# ----------------------------------------------------------------------------
# Fixed capacitors
# ----------------------------------------------------------------------------

# vss reaches each grounded plate on a metal2 line from the channel's bus.
# The line runs level with one of C1's vss tracks, which meets the bus from
# the other side, so the two merge instead of passing too close.
proc ground_tab {x y size bus levels} {
    foreach level $levels {
        if {$level > $y + 1.0 && $level < $y + $size - 2.0} {
            set via_x [plate_tab $x $level]
            rect m2 [expr {$bus - 0.2}] $level [expr {$via_x + 0.25}] [expr {$level + 0.4}]
            via via2 $bus [expr {$level + 0.2}]
            return
        }
    }
    error "no vss track of C1 lies level with the grounded plate at $y"
}

set vss_bus [dict get $bus_x vss]
set vss_levels {}
foreach track [dict get $array_x tracks] {
    if {[lindex $track 0] eq "vss"} { lappend vss_levels [lindex $track 1] }
}
set vss_levels [lsort -real $vss_levels]
set left_x $c2_x0
set float_x [expr {$left_x + $ground_side + 1.6}]
set lower_y $fixed_bottom
set upper_y [expr {$lower_y + $row_h + 2.2}]
if {$float_x + $c1_side > $c2_right - $ground_side - 2.2} { error "C1's fixed capacitors run into C2's" }

mim $left_x [expr {$lower_y + $row_h - $ground_side}] $ground_side
mim $left_x $upper_y $ground_side
mim $float_x [expr {$lower_y + $row_h - $c1_side}] $c1_side
mim $float_x $upper_y $c1_side
ground_tab $left_x [expr {$lower_y + $row_h - $ground_side}] $ground_side $vss_bus $vss_levels
ground_tab $left_x $upper_y $ground_side $vss_bus $vss_levels
crossed_pair $float_x [expr {$lower_y + $row_h}] $c1_side

# C1's top plates reach their fixed row on the xp strip and the xn strip
# nearest its middle, drawn on in metal4 over the channel, through the
# grounded plate and into the floating one.
foreach sense {p n} row_y [list [expr {$lower_y + $row_h - $ground_side}] $upper_y] {
    set float_y [expr {$sense eq "p" ? $lower_y + $row_h - $c1_side : $upper_y}]
    set level [expr {$row_y + $ground_side / 2}]
    set best ""
    foreach mid [dict get $array_x strips x$sense] {
        if {$best eq "" || abs($mid - $level) < abs($best - $level)} { set best $mid }
    }
    set bus [dict get $array_x buses x$sense]
    fixed_line $float_x $float_y $c1_side $best $bus $fixed_contact
    fixed_line $left_x $row_y $ground_side $best $bus [expr {$ground_side - 0.08}]
}
set xp_bus [m5_bus $array_x xp]
set xn_bus [m5_bus $array_x xn]

# C2's column: grounded yp, grounded yn, then the floating pair
set column_x [expr {$c2_right - $ground_side}]
set small_x [expr {$c2_right - $c2_side}]
set yp_y [expr {$fixed_top - $ground_side}]
set yn_y [expr {$yp_y - 1.6 - $ground_side}]
set upper_small [expr {$yn_y - 1.6 - $c2_side}]
set lower_small [expr {$upper_small - 2.2 - $c2_side}]
mim $column_x $yp_y $ground_side
mim $column_x $yn_y $ground_side
mim $small_x $upper_small $c2_side
mim $small_x $lower_small $c2_side
ground_tab $column_x $yp_y $ground_side $vss_bus [lreverse $vss_levels]
ground_tab $column_x $yn_y $ground_side $vss_bus [lreverse $vss_levels]
crossed_pair $small_x [expr {$lower_small + $c2_side}] $c2_side

set yp_x [dict get $array_y buses yp]
set yn_x [dict get $array_y buses yn]
fixed_line $column_x $yp_y $ground_side [expr {$yp_y + $ground_side / 2}] $yp_x $fixed_contact
fixed_line $column_x $yn_y $ground_side [expr {$yn_y + $ground_side / 2}] $yn_x $fixed_contact
fixed_line $small_x $upper_small $c2_side [expr {$upper_small + $c2_side / 2}] $yp_x $unit_contact
fixed_line $small_x $lower_small $c2_side [expr {$lower_small + $c2_side / 2}] $yn_x $unit_contact
set yp_bus [m5_bus $array_y yp [expr {$upper_small + $c2_side / 2 - 0.8}]]
set yn_bus [m5_bus $array_y yn [expr {$lower_small + $c2_side / 2 - 0.8}]]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

foreach net {xp xn yp yn} bus [list $xp_bus $xn_bus $yp_bus $yn_bus] {
    lassign $bus x1 y1 x2 y2
    lappend ::labels [list $net m5 $x1 [expr {$y2 - 2.0}] $x2 $y2]
}
port_labels [dict get $sizes ports] 0.9
finish $cell $root
quit -noprompt
