# ============================================================================
# gmc_trim_array.tcl   Magic layout of the differential MIM trim array
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]

set cell  gmc_trim_array
set sizes [sizes_read [file join $root design gmc_lpf sizes.json] $cell]
new_cell $cell

set unit     [dict get $sizes unit]
set c1_float [dict get $sizes c1_float]
set c2_float [dict get $sizes c2_float]
set ground   [dict get $sizes ground]
set switch_n [dict get $sizes switch_n]
set switch_p [dict get $sizes switch_p]
set inv_n    [dict get $sizes inverter_n]
set inv_p    [dict get $sizes inverter_p]

foreach part [list $unit $c1_float $c2_float $ground] {
    if {[dict get $part w] != [dict get $part l] || [dict get $part m] != 1} {
        error "every capacitor is drawn as one square plate"
    }
}
foreach part [list $switch_n $switch_p $inv_n $inv_p] {
    if {[dict get $part m] != 1} { error "each switch and inverter finger is drawn as one device" }
}

# Bit k of C2 has 2^k units on each side, C1 twice that, as in the netlist.
set bits  4
set side  [dict get $unit w]
set share {x 2 y 1}

# Active units of each array, columns by rows. The two arrays stand side by
# side, and dummy rows run above and below them.
set c1_cols 12
set c1_rows 5
set c2_cols 6
set c2_rows 5

# Unit pitch. The column gap is the least between two bottom plates
# (capm.2b). The row gap also holds the via2 tab of the plate below, and
# unrelated metal3 must stay 1.34 um from a MIM (capm.11).
set col_gap 1.48
set row_gap 1.75
set pitch_x [expr {$side + $col_gap}]
set pitch_y [expr {$side + $row_gap}]

# A dummy row only gives the outer units a plate edge across the row gap, so
# it is lower than a unit. Its height leaves room for a via3 tie and a via2
# above and below it in a bridge.
set dummy_h 2.4

# Places in a row gap, above the capm edge below: the top of the via2 tab
# and the top plate strip
set tab_top     0.405
set strip_low   0.82
set strip_high  1.12

# Drop line slots under a column and the top plate strap of a unit
set slot_first  0.35
set drop_w      0.28
set strap_from  [expr {$side - 0.94}]
set strap_to    [expr {$side - 0.29}]

# Drop lines as far apart as the plate allows, to keep their coupling low.
# The pitch is kept to 0.01 um, so every via stays on the grid and Magic can
# cut it.
set slot_room  [expr {$strap_from - 0.2 - $slot_first - $drop_w / 2}]
set slot_pitch [expr {min(0.6, floor(100 * $slot_room / (max($c1_rows, $c2_rows) - 1) + 1e-6) / 100.0)}]
if {$slot_pitch < $drop_w + 0.14} { error "a unit of side $side has no room for its drop lines" }

# Plate gaps between the fixed capacitors: a merged ground plate keeps the
# capm spacing (capm.2a), two plates keep 1.2 um (capm.2b), and a crossed
# floating pair needs room for its tabs.
set merged_gap  0.84
set plate_gap   1.2
set crossed_gap 2.2

# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

# A place on the 0.01 um grid, where Magic can cut a contact
proc on_grid {value} { return [expr {round(100 * $value) / 100.0}] }

# Magic contact sizes, each with its least metal surround drawn around it
proc contact {layer cx cy} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16 via4 0.59} $layer]
    rect $layer [expr {$cx - $half}] [expr {$cy - $half}] [expr {$cx + $half}] [expr {$cy + $half}]
}

proc mim {x y size} {
    rect m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + $size + 0.14}] [expr {$y + $size + 0.14}]
    rect mimcap $x $y [expr {$x + $size}] [expr {$y + $size}]
}

# A row of capm contacts under metal4 that overlaps it by 0.05 um. The box
# must stay 0.08 um inside the capm.
proc top_contact {x1 y1 x2 y2} {
    rect m4 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect mimcc $x1 $y1 $x2 $y2
}

# A via2 on a metal3 tab above the capm edge at y, landing on a metal2
# drop line that runs up from it.
proc plate_tab {x y} {
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.1}] [expr {$x + 0.165}] [expr {$y + $::tab_top}]
    contact via2 $x [expr {$y + 0.24}]
}

# A via3 at (x, y) in a metal3 bridge between dummies
proc tie_via {x y} {
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    contact via3 $x $y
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
# zeros of r), which spreads each bit from the middle to the edge. C1 splits
# its pairs by the colour of a checkerboard, one colour for the p side and
# one for the n side. C2 gives its centre pair to bit 0, one unit a side, and
# the other slots give the p side and the n side a pair each, next in rank.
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
        if {[llength $even] != [llength $odd]} { error "C1's pairs split unevenly between the colours" }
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
        for {set col 0} {$col < $cols} {incr col} {
            set spot [list $col [expr {$row - 1}]]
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

set c1 [place_units x $c1_cols $c1_rows $bits]
set c2 [place_units y $c2_cols $c2_rows $bits]
check_units x $c1 $bits [dict get $share x]
check_units y $c2 $bits [dict get $share y]
puts "C1 units\n[unit_map $c1 $c1_cols $c1_rows]"
puts "C2 units\n[unit_map $c2 $c2_cols $c2_rows]"

# Sites of the joined array: C1 in the first c1_cols columns, then C2, with
# a dummy row below and above. Each active site holds {node bit sense}.
set all_cols [expr {$c1_cols + $c2_cols}]
set all_rows [expr {$c1_rows + 2}]
set sites {}
dict for {spot entry} $c1 {
    lassign $spot col row
    dict set sites [list $col [expr {$row + 1}]] [concat x $entry]
}
dict for {spot entry} $c2 {
    lassign $spot col row
    dict set sites [list [expr {$col + $c1_cols}] [expr {$row + 1}]] [concat y $entry]
}

proc plate_net {entry} {
    lassign $entry node bit sense
    return u$node$bit$sense
}

proc top_net {entry} {
    lassign $entry node bit sense
    return $node$sense
}

# ----------------------------------------------------------------------------
# Fixed capacitor columns
# ----------------------------------------------------------------------------

set c1_side     [dict get $c1_float w]
set c2_side     [dict get $c2_float w]
set ground_side [dict get $ground w]

# Left: C1's floating pair stacked and crossed, then the grounded pair of
# node x on one merged vss plate. Right of the array: node y's grounded pair.
# The grounded plates stand one column gap from the outer columns, so they
# give the edge units the neighbours a dummy column would.
set float_x   0.14
set ground_x  [expr {$float_x + $c1_side + 0.14 + $plate_gap + 0.14}]
set array_x0  [expr {$ground_x + $ground_side + $col_gap}]
set array_y0  0.14
set array_right [expr {$array_x0 + ($all_cols - 1) * $pitch_x + $side}]
set array_top   [expr {$array_y0 + 2 * $dummy_h + ($all_rows - 2) * $side + ($all_rows - 1) * $row_gap}]
set y_ground_x  [expr {$array_right + $col_gap}]

proc site_x {col} { return [expr {$::array_x0 + $col * $::pitch_x}] }
proc site_y {row} {
    if {$row == 0} { return $::array_y0 }
    return [expr {$::array_y0 + $::dummy_h + $::row_gap + ($row - 1) * $::pitch_y}]
}
proc row_h {row} { return [expr {$row == 0 || $row == $::all_rows - 1 ? $::dummy_h : $::side}] }

# Top of the capm below row gap g, and the strip in it
proc gap_base {gap} { return [expr {[site_y $gap] + [row_h $gap]}] }
proc strip_mid {gap} { return [expr {[gap_base $gap] + ($::strip_low + $::strip_high) / 2}] }

# Strips of the p nodes run in the even row gaps, those of the n nodes in the
# odd ones, so the gaps next to the middle mirror each other.
proc strip_net {node gap} { return [expr {$gap % 2 ? "${node}n" : "${node}p"}] }

# ----------------------------------------------------------------------------
# Unit arrays
# ----------------------------------------------------------------------------

for {set row 0} {$row < $all_rows} {incr row} {
    for {set col 0} {$col < $all_cols} {incr col} {
        set x [site_x $col]
        set y [site_y $row]
        rect m3 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + $side + 0.14}] [expr {$y + [row_h $row] + 0.14}]
        rect mimcap $x $y [expr {$x + $side}] [expr {$y + [row_h $row]}]
    }
}

# Drop line slots of each column, one for each plate net in it
set slots {}
for {set col 0} {$col < $all_cols} {incr col} {
    set nets {}
    for {set row 1} {$row < $all_rows - 1} {incr row} {
        if {![dict exists $sites [list $col $row]]} { continue }
        set net [plate_net [dict get $sites [list $col $row]]]
        if {$net ni $nets} { lappend nets $net }
    }
    set index 0
    foreach net $nets {
        set x [expr {[site_x $col] + $slot_first + $index * $slot_pitch}]
        if {$x + $drop_w / 2 > [site_x $col] + $strap_from - 0.2 + 1e-6} { error "column $col has too many plate nets" }
        dict set slots [list $col $net] $x
        incr index
    }
}

# Tabs, drop lines and top plate straps. A drop line starts at the lowest
# unit of its net in the column and runs up past the array.
set drops {}
dict for {spot entry} $sites {
    lassign $spot col row
    set net [plate_net $entry]
    set x [dict get $slots [list $col $net]]
    set base [gap_base $row]
    plate_tab $x $base
    set low [expr {$base + 0.055}]
    if {![dict exists $drops [list $col $net]] || [lindex [dict get $drops [list $col $net]] 1] > $low} {
        dict set drops [list $col $net] [list $x $low]
    }

    set node [lindex $entry 0]
    set plate [top_net $entry]
    set from [expr {[site_x $col] + $strap_from}]
    set to [expr {[site_x $col] + $strap_to}]
    if {[strip_net $node $row] eq $plate} {
        top_contact $from [expr {$base - 0.40}] $to [expr {$base - 0.08}]
        rect m4 [expr {$from - 0.05}] [expr {$base - 0.45}] [expr {$to + 0.05}] [expr {$base + $strip_high}]
    } else {
        set bottom [site_y $row]
        top_contact $from [expr {$bottom + 0.08}] $to [expr {$bottom + 0.40}]
        rect m4 [expr {$from - 0.05}] [expr {[gap_base [expr {$row - 1}]] + $strip_low}] [expr {$to + 0.05}] [expr {$bottom + 0.45}]
    }
}

# Dummy rows. The plates of a row are bridged in metal3 across the full
# side of each plate, which Magic takes as one plate, and every dummy ties
# its top plate to a via3 in a bridge beside it. The lower row is bridged to
# the grounded plates at both ends as well.
set ring_rows  [list 0 [expr {$all_rows - 1}]]
foreach row $ring_rows {
    set y [site_y $row]
    for {set col 0} {$col < $all_cols} {incr col} {
        set x [site_x $col]
        set mid [expr {$y + $dummy_h / 2}]
        if {$col < $all_cols - 1} {
            rect m3 [expr {$x + $side}] [expr {$y - 0.14}] [expr {$x + $pitch_x}] [expr {$y + $dummy_h + 0.14}]
            set via_x [expr {$x + $side + $col_gap / 2}]
            top_contact [expr {$x + $side - 0.40}] [expr {$mid - 0.6}] [expr {$x + $side - 0.08}] [expr {$mid + 0.6}]
            rect m4 [expr {$x + $side - 0.45}] [expr {$mid - 0.165}] $via_x [expr {$mid + 0.165}]
        } else {
            set via_x [expr {$x - $col_gap / 2}]
            top_contact [expr {$x + 0.08}] [expr {$mid - 0.6}] [expr {$x + 0.40}] [expr {$mid + 0.6}]
            rect m4 $via_x [expr {$mid - 0.165}] [expr {$x + 0.45}] [expr {$mid + 0.165}]
        }
        tie_via $via_x $mid
    }
}
rect m3 [expr {$ground_x + $ground_side + 0.14}] 0 [expr {$array_x0 - 0.14}] [expr {$dummy_h + 0.28}]
rect m3 [expr {$array_right + 0.14}] 0 [expr {$y_ground_x - 0.14}] [expr {$dummy_h + 0.28}]

# ----------------------------------------------------------------------------
# Top plate strips and buses
# ----------------------------------------------------------------------------

# Column gaps where a metal5 bus may take the strips of a node through a
# via4. Node y also takes the gap between the two arrays.
set first_col [dict create x 0 y $c1_cols]
set node_cols [dict create x $c1_cols y $c2_cols]
dict set first_gap x 0
dict set first_gap y [expr {$c1_cols - 1}]
dict set last_gap x [expr {$c1_cols - 2}]
dict set last_gap y [expr {$all_cols - 2}]
foreach node {x y} {
    for {set col [dict get $first_gap $node]} {$col <= [dict get $last_gap $node]} {incr col} {
        dict lappend column_gaps $node [expr {[site_x $col] + $side + $col_gap / 2}]
    }
}

# The gaps whose strips reach the fixed capacitors, the lowest for the p node
# and its mirror, the highest, for the n node. Over the whole range of sizes
# they stay on the lower and the upper plate of each fixed pair.
set gaps [expr {$all_rows - 1}]
set reach_p 0
set reach_n [expr {$gaps - 1}]
if {[strip_net x $reach_n] ne "xn"} { error "the reaching strips do not mirror each other" }

# ----------------------------------------------------------------------------
# Fixed capacitors
# ----------------------------------------------------------------------------

# Facing tabs in the gap between a lower capacitor and an upper one join
# each bottom plate to the other's top plate, for a floating pair of
# opposite orientation.
proc crossed_pair {x lower_top size} {
    set upper_bottom [expr {$lower_top + $::crossed_gap}]
    set up   [on_grid [expr {$x + 0.2 * $size}]]
    set down [on_grid [expr {$x + 0.7 * $size}]]

    rect m3 $up $lower_top [expr {$up + 1.0}] [expr {$lower_top + 0.8}]
    rect m4 [expr {$up + 0.2}] [expr {$lower_top + 0.2}] [expr {$up + 0.8}] [expr {$upper_bottom + 0.2}]
    contact via3 [expr {$up + 0.5}] [expr {$lower_top + 0.45}]
    top_contact [expr {$up + 0.25}] [expr {$upper_bottom + 0.08}] [expr {$up + 0.75}] [expr {$upper_bottom + 0.45}]

    rect m3 $down [expr {$upper_bottom - 0.8}] [expr {$down + 1.0}] $upper_bottom
    rect m4 [expr {$down + 0.2}] [expr {$lower_top - 0.2}] [expr {$down + 0.8}] [expr {$upper_bottom - 0.2}]
    contact via3 [expr {$down + 0.5}] [expr {$upper_bottom - 0.45}]
    top_contact [expr {$down + 0.25}] [expr {$lower_top - 0.45}] [expr {$down + 0.75}] [expr {$lower_top - 0.08}]
}

# Two grounded plates on one vss bottom plate, the p node's below
proc ground_pair {x} {
    set size $::ground_side
    rect m3 [expr {$x - 0.14}] 0 [expr {$x + $size + 0.14}] [expr {2 * $size + $::merged_gap + 0.28}]
    rect mimcap $x 0.14 [expr {$x + $size}] [expr {0.14 + $size}]
    rect mimcap $x [expr {0.14 + $size + $::merged_gap}] [expr {$x + $size}] [expr {0.14 + 2 * $size + $::merged_gap}]
}

# Capm contacts under a strip at mid from x1 to x2
proc strip_contact {x1 x2 mid} {
    top_contact $x1 [expr {$mid - 0.16}] $x2 [expr {$mid + 0.16}]
}

# Node x: C1's pair, C1a below with its top on xp, then the grounded pair
mim $float_x 0.14 $c1_side
mim $float_x [expr {0.14 + $c1_side + $crossed_gap}] $c1_side
crossed_pair $float_x [expr {0.14 + $c1_side}] $c1_side
ground_pair $ground_x
foreach gap [list $reach_p $reach_n] {
    set mid [strip_mid $gap]
    strip_contact [expr {$float_x + $c1_side - 4.0}] [expr {$float_x + $c1_side - 0.08}] $mid
    strip_contact [expr {$ground_x + 0.08}] [expr {$ground_x + $ground_side - 0.08}] $mid
}

# Node y: the grounded pair right of the array
ground_pair $y_ground_x
foreach gap [list $reach_p $reach_n] {
    strip_contact [expr {$y_ground_x + 0.08}] [expr {$y_ground_x + $ground_side - 0.08}] [strip_mid $gap]
}

# ----------------------------------------------------------------------------
# Switch rows
# ----------------------------------------------------------------------------

# Each guard ring holds two strips of shared diffusion, row A at the bottom
# with its gate combs above it and row B at the top with its combs below, so
# the gate tracks between them serve both. Over each strip the lower metal1
# track and the upper one carry the node side and the plate side.
set switch_w [dict get $switch_n w]
set switch_l [dict get $switch_n l]
foreach part [list $switch_p $inv_n $inv_p] {
    if {[dict get $part w] != $switch_w || [dict get $part l] != $switch_l} {
        error "the switch rows draw every device at the size of the NMOS switch"
    }
}
set finger [expr {0.17 + 2 * 0.06 + $switch_l}]
set tap_gap 0.35
set gate_tracks 4

# Heights in a ring above its bottom edge
proc ring_rows {w} {
    set a [expr {0.6 + $::tap_gap}]
    set b [expr {$a + $w + 2.7}]
    dict set rows a $a
    dict set rows b $b
    dict set rows comb_a [expr {$a + $w + 0.33}]
    dict set rows comb_b [expr {$b - 0.33}]
    dict set rows node_a [expr {$a + 0.21}]
    dict set rows plate_a [expr {$a + $w - 0.21}]
    dict set rows plate_b [expr {$b + 0.21}]
    dict set rows node_b [expr {$b + $w - 0.21}]
    for {set index 0} {$index < $::gate_tracks} {incr index} {
        dict lappend rows tracks [expr {$a + $w + 0.75 + 0.4 * $index}]
        dict lappend rows lines [expr {$a + $w + 0.35 + 0.65 * $index}]
    }
    dict set rows height [expr {$b + $w + $::tap_gap + 0.6}]
    return $rows
}

proc m1_track {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc strip_nets {groups node} {
    set nets [list $node]
    foreach group $groups {
        lassign $group plate gate count
        if {[lindex $nets end] ne $node} { error "a group of odd count must end its strip" }
        for {set f 1} {$f <= $count} {incr f} {
            lappend nets [expr {$f % 2 ? $plate : $node}]
        }
    }
    return $nets
}

# One strip: contact 0 is the node, and each group of count fingers puts
# its plate net on every other contact after it. A group of odd count ends
# on its plate contact, so it must come last. Returns the contact places,
# the plate contacts of each net and the comb of each group.
proc strip {type x0 y0 row groups node} {
    global switch_w switch_l finger
    set w $switch_w
    set rows [ring_rows $w]
    set yd [expr {$y0 + [dict get $rows $row]}]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]

    set nets [strip_nets $groups $node]
    set gates {}
    set index 0
    foreach group $groups {
        lassign $group plate gate count
        for {set f 1} {$f <= $count} {incr f} {
            lappend gates [list $index $gate $plate]
            incr index
        }
    }

    set last [expr {[llength $nets] - 1}]
    set x_end [expr {$x0 + $last * $finger + 0.17}]
    rect $diff [expr {$x0 - 0.06}] $yd [expr {$x_end + 0.06}] [expr {$yd + $w}]

    if {$row eq "a"} {
        set node_y [expr {$y0 + [dict get $rows node_a]}]
        set plate_y [expr {$y0 + [dict get $rows plate_a]}]
        set comb_y [expr {$y0 + [dict get $rows comb_a]}]
        set poly_low [expr {$yd - 0.13}]
        set poly_high [expr {$comb_y + 0.16}]
    } else {
        set node_y [expr {$y0 + [dict get $rows node_b]}]
        set plate_y [expr {$y0 + [dict get $rows plate_b]}]
        set comb_y [expr {$y0 + [dict get $rows comb_b]}]
        set poly_low [expr {$comb_y - 0.16}]
        set poly_high [expr {$yd + $w + 0.13}]
    }

    set plates {}
    for {set i 0} {$i <= $last} {incr i} {
        set x [expr {$x0 + $i * $finger}]
        set net [lindex $nets $i]
        rect $contact $x [expr {$yd + 0.06}] [expr {$x + 0.17}] [expr {$yd + $w - 0.06}]
        rect li $x [expr {$yd - 0.02}] [expr {$x + 0.17}] [expr {$yd + $w + 0.02}]
        contact mcon [expr {$x + 0.085}] [expr {$net eq $node ? $node_y : $plate_y}]
        if {$net ne $node} { dict lappend plates $net [expr {$x + 0.085}] }
    }
    m1_track [expr {$x0 - 0.06}] [expr {$x_end + 0.06}] $node_y
    dict for {net xs} $plates {
        m1_track [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}] $plate_y
    }

    # gates and one comb for each group
    set combs {}
    foreach entry $gates {
        lassign $entry i gate plate
        set gx [expr {$x0 + $i * $finger + 0.23}]
        rect poly $gx $poly_low [expr {$gx + $switch_l}] $poly_high
        dict lappend combs $plate $gx
    }
    set result_combs {}
    dict for {plate xs} $combs {
        set left [lindex $xs 0]
        set right [expr {[lindex $xs end] + $switch_l}]
        if {$right - $left < 0.33} { set right [expr {$left + 0.33}] }
        rect poly $left [expr {$comb_y - 0.16}] $right [expr {$comb_y + 0.16}]
        set gate [lindex [lsearch -index 2 -inline $gates $plate] 1]
        lappend result_combs [list $gate [expr {($left + $right) / 2}] $comb_y]
    }
    return [dict create end [expr {$x_end + 0.06}] node_y $node_y plate_y $plate_y plates $plates combs $result_combs]
}

# A poly contact at (x, y) with its local interconnect pad
proc poly_contact {x y} {
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# A comb's poly contact dropped in local interconnect onto its gate track
proc comb_to_track {x y track_y} {
    poly_contact $x $y
    rect li [expr {$x - 0.085}] [expr {min($y, $track_y) - 0.085}] [expr {$x + 0.085}] [expr {max($y, $track_y) + 0.085}]
    contact mcon $x $track_y
}

# Metal2 in the band is crowded, so every shape there is kept with its net
# and a new one that comes too near another net's is refused.
set m2_shapes {}
proc m2_free {net x1 y1 x2 y2} {
    foreach shape $::m2_shapes {
        lassign $shape other a b c d
        if {$other eq $net} { continue }
        if {$x1 < $c + 0.139 && $a < $x2 + 0.139 && $y1 < $d + 0.139 && $b < $y2 + 0.139} { return 0 }
    }
    return 1
}
# A riser beside a drop line of its own net must not bring their vias too
# close, so it stands on the drop line or 0.5 um from it.
proc m2_beside_own {net x1 y1 x2 y2} {
    set x [expr {($x1 + $x2) / 2}]
    foreach shape $::m2_shapes {
        lassign $shape other a b c d
        if {$other ne $net || $c - $a > 0.45 || $y1 > $d || $b > $y2} { continue }
        set distance [expr {abs(($a + $c) / 2 - $x)}]
        if {$distance > 0.001 && $distance < 0.5} { return 0 }
    }
    return 1
}
proc m2 {net x1 y1 x2 y2} {
    if {![m2_free $net $x1 $y1 $x2 $y2]} { error "metal2 of $net at $x1 $y1 $x2 $y2 runs into another net" }
    lappend ::m2_shapes [list $net $x1 $y1 $x2 $y2]
    rect m2 $x1 $y1 $x2 $y2
}

# A via1 stacked on a metal1 track at (x, y) under a metal2 pad of net
proc pad1 {net x y} {
    contact via1 $x $y
    m2 $net [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# A via2 and a via3 stacked at (x, y) on a metal3 pad of the least area,
# under a metal4 pad that a thin metal4 line may pass through
proc up_to_m4 {x y} {
    contact via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    contact via3 $x $y
    rect m4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# ----------------------------------------------------------------------------
# Band above the array
# ----------------------------------------------------------------------------

set rows [ring_rows $switch_w]
set ring_h [dict get $rows height]

# Collecting lines: one metal1 line for each plate net, each drop line of the
# net ends on it in a via1, and each switch group rises from it. Every net
# has a level of its own, so a strip of either node may stand anywhere over
# the array.
set line_order {}
for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
    lappend line_order $bit
}
set collect_base [expr {$array_top + 0.2}]
set level 0
foreach node {x y} {
    foreach bit $line_order {
        foreach sense {p n} {
            dict set collect_y u$node$bit$sense [expr {$collect_base + 0.4 * $level}]
            incr level
        }
    }
}
set ring_y [expr {$collect_base + 0.4 * ($level - 1) + 0.13 + 0.05}]
set line_x {}
proc line_reach {net x} {
    global line_x
    if {![dict exists $line_x $net]} {
        dict set line_x $net [list $x $x]
    } else {
        lassign [dict get $line_x $net] a b
        dict set line_x $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
}

dict for {key place} $drops {
    lassign $key col net
    lassign $place x low
    set y [dict get $collect_y $net]
    m2 $net [expr {$x - $drop_w / 2}] $low [expr {$x + $drop_w / 2}] [expr {$y + 0.16}]
    contact via1 $x $y
    line_reach $net $x
}

# Node stacks: a node track climbs through via1 to via4 onto a metal5 bus
# that stands over a column gap and takes the node's strips in the array.
set used_gaps {}
set stacks {}
proc node_stack {net x y} {
    pad1 $net $x $y
    m2 $net [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    up_to_m4 $x $y
    contact via4 $x $y
    lappend ::stacks [list $net $x $y]
}

proc strip_length {groups} {
    set contacts 0
    foreach group $groups { incr contacts [lindex $group 2] }
    return [expr {$contacts * $::finger + 0.17}]
}

# Each plate net of a strip rises in metal2 from its collecting line to its
# plate track, at a place between its outer plate contacts that keeps clear
# of every other net. Returns the places, or nothing if one net finds none.
proc riser_box {net x plate_y} {
    set line [dict get $::collect_y $net]
    return [list [expr {$x - 0.14}] [expr {$line - 0.16}] [expr {$x + 0.14}] [expr {$plate_y + 0.16}]]
}

proc riser_places {x0 groups node plate_y} {
    set plates {}
    set i 0
    foreach net [strip_nets $groups $node] {
        if {$net ne $node} { dict lappend plates $net [expr {$x0 + $i * $::finger + 0.085}] }
        incr i
    }
    set places {}
    set taken {}
    dict for {net xs} $plates {
        set from [expr {[lindex $xs 0] - 0.14}]
        set to [expr {[lindex $xs end] + 0.14}]
        set middle [expr {($from + $to) / 2}]
        set found ""
        for {set step 0} {$middle + $step * 0.02 <= $to && $found eq ""} {incr step} {
            foreach x [list [expr {$middle + $step * 0.02}] [expr {$middle - $step * 0.02}]] {
                set box [riser_box $net $x $plate_y]
                if {![m2_free $net {*}$box] || ![m2_beside_own $net {*}$box]} { continue }
                set clear 1
                foreach other $taken {
                    if {abs($other - $x) < 0.42} { set clear 0 }
                }
                if {$clear} { set found $x; break }
            }
        }
        if {$found eq ""} { return "" }
        dict set places $net $found
        lappend taken $found
    }
    return $places
}

# A strip of node x stays where the row puts it, and its node track climbs
# to a bus over the first free column gap of the node under it. A strip of
# node y keeps its climb below metal4 at its left end, and a metal4 line
# at the height of its node track joins it to the other strips of its net,
# the bus and C2's floating pair at the right end of the band.
proc gap_under {node x length net y} {
    foreach gap [dict get $::column_gaps $node] {
        if {$gap < $x + 0.5 || $gap > $x + $length - 0.6 || $gap in $::used_gaps} { continue }
        if {[m2_free $net [expr {$gap - 0.185}] [expr {$y - 0.14}] [expr {$gap + 0.185}] [expr {$y + 0.14}]]} { return $gap }
    }
    return ""
}

# Places of the combs of a strip at x, each {bit x}, as strip draws them
proc comb_places {x groups} {
    set places {}
    set index 0
    foreach group $groups {
        lassign $group plate gate count
        regexp {(\d)$} $gate -> bit
        set left [expr {$x + $index * $::finger + 0.23}]
        set right [expr {$x + ($index + $count - 1) * $::finger + 0.23 + $::switch_l}]
        if {$right - $left < 0.33} { set right [expr {$left + 0.33}] }
        lappend places [list $bit [expr {($left + $right) / 2}]]
        incr index $count
    }
    return $places
}

# The local interconnect drop of a comb to its gate track crosses the tracks
# between, so drops of the two rows keep 0.5 um apart where they overlap.
set comb_drops {}
proc drop_spans {x groups y0 row} {
    set rows [ring_rows $::switch_w]
    set comb [dict get $rows comb_$row]
    set spans {}
    foreach place [comb_places $x $groups] {
        lassign $place bit cx
        set track [lindex [dict get $rows tracks] $bit]
        lappend spans [list $bit $cx [expr {$y0 + min($comb, $track)}] [expr {$y0 + max($comb, $track)}]]
    }
    return $spans
}
proc drops_clear {spans} {
    foreach span $spans {
        lassign $span bit x low high
        foreach other $::comb_drops {
            lassign $other other_bit other_x other_low other_high
            if {$low > $other_high + 0.3 || $other_low > $high + 0.3} { continue }
            if {$bit == $other_bit && abs($x - $other_x) < 0.001} { continue }
            if {abs($x - $other_x) < 0.5} { return 0 }
        }
    }
    return 1
}

proc place_strip {type x y0 row groups node} {
    set length [strip_length $groups]
    set rows [ring_rows $::switch_w]
    set node_y [expr {$y0 + [dict get $rows node_$row]}]
    set plate_y [expr {$y0 + [dict get $rows plate_$row]}]
    set own_bus [expr {[string index $node 0] eq "x"}]
    set start $x
    set found ""
    while {$found eq "" && $x < $start + 6.0} {
        if {$own_bus} {
            set climb [gap_under x $x $length $node $node_y]
        } else {
            set climb [expr {$x + 0.2}]
            if {![m2_free $node [expr {$climb - 0.185}] [expr {$node_y - 0.14}] [expr {$climb + 0.185}] [expr {$node_y + 0.14}]]} { set climb "" }
        }
        if {$climb ne "" && [drops_clear [drop_spans $x $groups $y0 $row]]} {
            set risers [riser_places $x $groups $node $plate_y]
            if {$risers ne ""} {
                set found $risers
                dict for {net place} $risers {
                    if {abs($place - $climb) < 0.47} { set found "" }
                }
            }
        }
        if {$found eq ""} { set x [expr {$x + 0.11}] }
    }
    if {$found eq ""} { error "no place for the $node strip and its risers right of $start" }
    lappend ::comb_drops {*}[drop_spans $x $groups $y0 $row]
    if {$own_bus} {
        lappend ::used_gaps $climb
        node_stack $node $climb $node_y
    } else {
        pad1 $node $climb $node_y
        m2 $node [expr {$climb - 0.185}] [expr {$node_y - 0.14}] [expr {$climb + 0.185}] [expr {$node_y + 0.14}]
        up_to_m4 $climb $node_y
        dict lappend ::feeds $node $climb
        dict set ::feed_y $node $node_y
    }
    set result [strip $type $x $y0 $row $groups $node]
    dict for {net place} $found {
        m2 $net {*}[riser_box $net $place $plate_y]
        contact via1 $place [dict get $::collect_y $net]
        contact via1 $place $plate_y
        line_reach $net $place
    }
    return [list $x $result]
}

# One row of a ring, items laid from left to right. An item is {space
# width}, align, {strip node groups} or {inverter bit}, and align moves on
# to where the strips of node y start.
proc lay_row {type ring_x y0 row items} {
    set x [expr {$ring_x + 0.6 + $::tap_gap + 0.06}]
    set drawn {}
    foreach item $items {
        switch [lindex $item 0] {
            space {
                set x [expr {$x + [lindex $item 1]}]
            }
            align {
                set x [expr {max($x, $::y_from)}]
            }
            strip {
                lassign $item kind node groups
                lassign [place_strip $type $x $y0 $row $groups $node] x result
                lappend drawn [list $node $x $result]
                set x [expr {[dict get $result end] + 0.27 + 0.06}]
            }
            inverter {
                set bit [lindex $item 1]
                set rail [expr {$type eq "n" ? "vss" : "vdd"}]
                set groups [list [list trimb$bit trim$bit 1]]
                if {$type eq "n"} {
                    while {![drops_clear [drop_spans $x $groups $y0 $row]]} { set x [expr {$x + 0.11}] }
                    lappend ::comb_drops {*}[drop_spans $x $groups $y0 $row]
                }
                set result [strip $type $x $y0 $row $groups $rail]
                lappend drawn [list inverter$bit $x $result]
                set x [expr {[dict get $result end] + 0.27 + 0.06}]
            }
        }
    }
    return [dict create drawn $drawn right [expr {$x - 0.06 - 0.27}]]
}

proc groups_of {node sense gate} {
    set groups {}
    for {set bit [expr {$::bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend groups [list u$node$bit$sense $gate$bit [expr {[dict get $::share $node] * 2 ** $bit}]]
    }
    return $groups
}

# ----------------------------------------------------------------------------
# Rings of the band
# ----------------------------------------------------------------------------

# NMOS of node x, the PMOS of both nodes, then the NMOS of node y. The NMOS
# inverters stand at the right end of the first ring's upper row and the PMOS
# ones at the left end of the second ring, beside each other. The last ring
# holds the taps of its gate tracks at its right end. The upper row of the
# first ring is laid first, so the row with the inverters takes the first
# column gap.
set tap_pitch 2.2
set line_tap_pitch 0.85
set line_taps [expr {$bits * $line_tap_pitch + 0.4}]
set rings {}
set feeds {}
set feed_y {}
set ring_x [expr {$ground_x + $ground_side + 0.34}]
set ring_specs [list \
    [list n x [list [list strip xp [groups_of x n trim]]] \
              [list [list strip xn [groups_of x p trim]] {inverter 0} {inverter 1} {inverter 2} {inverter 3}]] \
    [list p xy [list {space 2.4} {inverter 0} {space 0.6} {inverter 1} [list strip xp [groups_of x n trimb]] \
                     align [list strip yp [groups_of y n trimb]]] \
               [list {space 2.4} {inverter 2} {space 0.6} {inverter 3} [list strip xn [groups_of x p trimb]] \
                     align [list strip yn [groups_of y p trimb]]]] \
    [list n y [list [list strip yp [groups_of y n trim]] [list space $line_taps]] \
              [list [list strip yn [groups_of y p trim]] [list space $line_taps]]]]

# ----------------------------------------------------------------------------
# Cell top and trim pins
# ----------------------------------------------------------------------------

set small_x [expr {$array_right - 2 * $c2_side - $crossed_gap}]
set small_y [expr {$ring_y + 0.14}]
set small_top [expr {$small_y + $c2_side + 0.14}]
# The cell ends 0.7 um above the rings, where the via4 of a pin clears the
# metal4 line of yn below it.
set top [expr {max($ring_y + $ring_h + 0.7, $small_top, 2 * $ground_side + $merged_gap + 0.28, 2 * $c1_side + $crossed_gap + 0.28)}]
set pins {}
proc pin {net x half} {
    global top
    set box [list [expr {$x - $half}] [expr {$top - 1.0}] [expr {$x + $half}] $top]
    rect m3 {*}$box
    access $net m3 {*}$box
    lappend ::labels [list $net m3 {*}$box]
    lappend ::pins [list $net {*}$box]
}

# Taps at the left end of node x's ring join each gate track to its metal4
# line and climb to the trim pins. They are drawn ahead of the rings, so the
# risers keep clear of them.
proc track_y {bit} { return [expr {$::ring_y + [lindex [dict get $::rows tracks] $bit]}] }
proc line_y {bit} { return [expr {$::ring_y + [lindex [dict get $::rows lines] $bit]}] }
set trim_tap_x {}
for {set bit 0} {$bit < $bits} {incr bit} {
    set track [track_y $bit]
    set line [line_y $bit]
    set x [expr {$ring_x + 1.75 + $bit * $tap_pitch}]
    pad1 trim$bit $x $track
    m2 trim$bit [expr {$x - 0.14}] [expr {min($track, $line) - 0.185}] [expr {$x + 0.14}] [expr {$top - 0.315}]
    up_to_m4 $x $line
    contact via2 $x [expr {$top - 0.5}]
    pin trim$bit $x 0.32
    dict set trim_tap_x $bit $x
}

# Each NMOS ring keeps a column gap under its left end for its tie to the
# dummy rows, before its risers take the metal2 there.
proc tie_box {x} {
    set low [expr {[site_y 0] + $::dummy_h / 2 - 0.9}]
    return [list [expr {$x - 0.16}] [expr {$low - 0.2}] [expr {$x + 0.16}] [expr {$::ring_y + 0.46}]]
}
proc lay_rings {} {
    global ring_specs ring_y ring_h tap_gap all_cols side col_gap
    set ring_x $::ring_start
    foreach spec $ring_specs {
        lassign $spec type name row_a row_b
        set tie ""
        if {$type eq "n"} {
            for {set col 0} {$col < $all_cols - 1 && $tie eq ""} {incr col} {
                set x [expr {[site_x $col] + $side + $col_gap / 2}]
                if {$x > $ring_x + 1.0 && [m2_free vss {*}[tie_box $x]]} { set tie $x }
            }
            if {$tie eq ""} { error "no free column gap under the ring at $ring_x" }
            lappend ::m2_shapes [list vss {*}[tie_box $tie]]
        }
        if {$name eq "x"} {
            set b [lay_row $type $ring_x $ring_y b $row_b]
            set a [lay_row $type $ring_x $ring_y a $row_a]
        } else {
            set a [lay_row $type $ring_x $ring_y a $row_a]
            set b [lay_row $type $ring_x $ring_y b $row_b]
        }
        set right [expr {max([dict get $a right], [dict get $b right]) + 0.06 + $tap_gap + 0.6}]
        lappend ::rings [dict create type $type name $name left $ring_x right $right rows [list $a $b] tie $tie]
        if {$type eq "n"} {
            ptap_ring $ring_x $ring_y $right [expr {$ring_y + $ring_h}] vss
        } else {
            ntap_ring $ring_x $ring_y $right [expr {$ring_y + $ring_h}] vdd
        }
        set ring_x [expr {$right + 1.2}]
    }
    return [expr {$ring_x - 1.2}]
}

# Buses of node y: a free column gap of C2's array under each line, clear of
# the rail pins and of C2's floating pair, so the bus can also take the pin.
# Its via4 keeps off the via3 of each strip on the line.
proc y_buses {} {
    set pmos [lindex $::rings 1]
    set nmos [lindex $::rings 2]
    set rails [list [expr {[dict get $pmos left] + 0.3}] [expr {[dict get $nmos left] + 0.3}]]
    set found {}
    set taken $::used_gaps
    foreach net {yp yn} {
        set from [tcl::mathfunc::min {*}[dict get $::feeds $net]]
        foreach gap [dict get $::column_gaps y] {
            if {[dict exists $found $net] || $gap in $taken || $gap < $from || $gap > $::small_x - 2.1} { continue }
            set clear 1
            foreach rail $rails {
                if {abs($gap - $rail) < 2.6} { set clear 0 }
            }
            foreach feed [dict get $::feeds $net] {
                if {abs($gap - $feed) < 1.0} { set clear 0 }
            }
            if {$clear} {
                dict set found $net $gap
                lappend taken $gap
            }
        }
    }
    return $found
}

# The strips of node y stand as far right as C2's floating pair allows, at
# most over C2's array, to keep the collecting lines of their plate nets
# short. Trial layouts of the rings, drawn nowhere, find the place.
rename rect drawn_rect
set dry_run 0
proc rect {layer x1 y1 x2 y2} {
    if {!$::dry_run} { drawn_rect $layer $x1 $y1 $x2 $y2 }
}
set ring_start $ring_x
set band_state {m2_shapes used_gaps stacks feeds feed_y comb_drops rings line_x labels}
set saved [lmap name $band_state { set $name }]
set dry_run 1
set y_from ""
for {set target [expr {[site_x $c1_cols] - 0.3}]} {$target > $ring_start} {set target [expr {$target - 1.0}]} {
    set y_from $target
    set fits [expr {![catch {lay_rings} right] && $right + 0.64 <= $small_x && [dict size [y_buses]] == 2}]
    foreach name $band_state value $saved { set $name $value }
    if {$fits} { break }
    set y_from ""
}
set dry_run 0
if {$y_from eq ""} { set y_from $ring_start }
set band_right [lay_rings]

# ----------------------------------------------------------------------------
# Gate tracks, combs and inverters
# ----------------------------------------------------------------------------

foreach ring $rings {
    set left [expr {[dict get $ring left] + 0.64}]
    set right [expr {[dict get $ring right] - 0.64}]
    for {set bit 0} {$bit < $bits} {incr bit} {
        m1_track $left $right [track_y $bit]
    }
    foreach row [dict get $ring rows] {
        foreach entry [dict get $row drawn] {
            lassign $entry node start result
            foreach comb [dict get $result combs] {
                lassign $comb gate x y
                regexp {(\d)$} $gate -> bit
                if {[string match inverter* $node] && [dict get $ring type] eq "p"} { continue }
                comb_to_track $x $y [track_y $bit]
            }
        }
    }
}

# Inverters. An NMOS drain climbs to the level of its bit's track and runs
# right in metal2 into the PMOS ring, past the inverters right of it, whose
# climbs stay on the other side of that level.
set nmos_x [lindex $rings 0]
set pmos_xy [lindex $rings 1]
set land_x [expr {[dict get $pmos_xy left] + 0.6 + 0.45}]
foreach ring [list $nmos_x $pmos_xy] {
    foreach row [dict get $ring rows] {
        foreach entry [dict get $row drawn] {
            lassign $entry node start result
            if {![string match inverter* $node]} { continue }
            regexp {(\d)$} $node -> bit
            set source_x [expr {$start + 0.085}]
            set drain_x [expr {$start + $finger + 0.085}]
            set plate_y [dict get $result plate_y]
            set node_y [dict get $result node_y]

            # source to the ring
            if {$node_y < [track_y 0]} {
                rect li [expr {$source_x - 0.085}] [expr {$ring_y + 0.4}] [expr {$source_x + 0.085}] [expr {$node_y}]
            } else {
                rect li [expr {$source_x - 0.085}] $node_y [expr {$source_x + 0.085}] [expr {$ring_y + $ring_h - 0.4}]
            }

            # drain to trimb
            set level [track_y $bit]
            pad1 trimb$bit $drain_x $plate_y
            m2 trimb$bit [expr {$drain_x - 0.14}] [expr {min($plate_y, $level) - 0.16}] [expr {$drain_x + 0.14}] [expr {max($plate_y, $level) + 0.16}]
            if {[dict get $ring type] eq "n"} {
                set land [expr {$land_x + 0.5 * $bit}]
                m2 trimb$bit [expr {$drain_x - 0.14}] [expr {$level - 0.1}] [expr {$land + 0.14}] [expr {$level + 0.1}]
                pad1 trimb$bit $land $level
            } else {
                pad1 trimb$bit $drain_x $level

                # gate up or down to its trim line
                lassign [lindex [dict get $result combs] 0] gate x y
                poly_contact $x $y
                contact mcon $x $y
                set via_x [expr {$x - 0.45}]
                rect m1 [expr {$via_x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
                set line [line_y $bit]
                pad1 trim$bit $via_x $y
                m2 trim$bit [expr {$via_x - 0.14}] [expr {min($y, $line) - 0.185}] [expr {$via_x + 0.14}] [expr {max($y, $line) + 0.185}]
                up_to_m4 $via_x $line
            }
        }
    }
}

# ----------------------------------------------------------------------------
# C2's floating pair
# ----------------------------------------------------------------------------

# The pair stands at the right end of the band above the collecting lines,
# C2a left with its top on yp. Facing tabs in the gap between them cross the
# plates. The metal4 lines of node y end on C2a, yp on its top plate and yn
# through a via3 on a tab of its bottom plate.
proc crossed_pair_side {x y size} {
    set right_x [expr {$x + $size + $::crossed_gap}]
    set low  [on_grid [expr {$y + 0.2 * $size}]]
    set high [on_grid [expr {$y + 0.7 * $size}]]
    set edge [expr {$x + $size}]

    rect m3 $edge $low [expr {$edge + 0.8}] [expr {$low + 1.0}]
    rect m4 [expr {$edge + 0.2}] [expr {$low + 0.2}] [expr {$right_x + 0.2}] [expr {$low + 0.8}]
    contact via3 [expr {$edge + 0.45}] [expr {$low + 0.5}]
    top_contact [expr {$right_x + 0.08}] [expr {$low + 0.25}] [expr {$right_x + 0.45}] [expr {$low + 0.75}]

    rect m3 [expr {$right_x - 0.8}] $high $right_x [expr {$high + 1.0}]
    rect m4 [expr {$edge - 0.2}] [expr {$high + 0.2}] [expr {$right_x - 0.2}] [expr {$high + 0.8}]
    contact via3 [expr {$right_x - 0.45}] [expr {$high + 0.5}]
    top_contact [expr {$edge - 0.45}] [expr {$high + 0.25}] [expr {$edge - 0.08}] [expr {$high + 0.75}]
}

if {$small_x - 0.14 < $band_right + 0.5} {
    error "C2's floating pair needs [format %.2f [expr {$band_right + 0.64 - $small_x}]] um more right of the switch rings"
}
mim $small_x $small_y $c2_side
mim [expr {$small_x + $c2_side + $crossed_gap}] $small_y $c2_side
crossed_pair_side $small_x $small_y $c2_side

# Lines of node y and their buses
set nmos_y [lindex $rings 2]
set rail_pins [list [expr {[dict get $pmos_xy left] + 0.3}] [expr {[dict get $nmos_y left] + 0.3}]]
set tab_x [expr {$small_x - 0.5}]
set tab_y [expr {$ring_y + 2.2}]
set buses [y_buses]
foreach net {yp yn} end [list [expr {$small_x + 0.45}] [expr {$tab_x + 0.165}]] {
    set from [tcl::mathfunc::min {*}[dict get $feeds $net]]
    set y [dict get $feed_y $net]
    rect m4 $from [expr {$y - 0.17}] $end [expr {$y + 0.17}]
    if {![dict exists $buses $net]} { error "no column gap under the line of $net takes its bus" }
    set bus [dict get $buses $net]
    lappend used_gaps $bus
    contact via4 $bus $y
    lappend stacks [list $net $bus $y]
}
top_contact [expr {$small_x + 0.08}] [expr {[dict get $feed_y yp] - 0.16}] [expr {$small_x + 0.40}] [expr {[dict get $feed_y yp] + 0.16}]
rect m3 [expr {$tab_x - 0.25}] [expr {$tab_y - 0.25}] $small_x [expr {$tab_y + 0.25}]
contact via3 $tab_x $tab_y
rect m4 [expr {$tab_x - 0.165}] [expr {$tab_y - 0.165}] [expr {$tab_x + 0.165}] [expr {[dict get $feed_y yn] + 0.17}]

# ----------------------------------------------------------------------------
# Taps of node y's ring
# ----------------------------------------------------------------------------

for {set bit 0} {$bit < $bits} {incr bit} {
    set track [track_y $bit]
    set line [line_y $bit]
    set x [expr {[dict get $nmos_y right] - 0.64 - 0.5 - $bit * $line_tap_pitch}]
    pad1 trim$bit $x $track
    m2 trim$bit [expr {$x - 0.14}] [expr {min($track, $line) - 0.185}] [expr {$x + 0.14}] [expr {max($track, $line) + 0.185}]
    up_to_m4 $x $line
    rect m4 [expr {[dict get $trim_tap_x $bit] - 0.2}] [expr {$line - 0.17}] [expr {$x + 0.2}] [expr {$line + 0.17}]
}

# ----------------------------------------------------------------------------
# Risers and collecting lines
# ----------------------------------------------------------------------------

dict for {net reach} $line_x {
    lassign $reach a b
    m1_track [expr {$a - 0.2}] [expr {$b + 0.2}] [dict get $collect_y $net]
}

# ----------------------------------------------------------------------------
# Top plate strips and buses
# ----------------------------------------------------------------------------

# Each row gap holds one strip of each node, p in the even gaps. A strip
# reaches every bus of its net, and those in the lowest and the highest gap
# run on to the fixed capacitors.
set half_strip [expr {($strip_high - $strip_low) / 2}]
set bus_x {}
foreach stack $stacks {
    lassign $stack net x y
    dict lappend bus_x $net $x
}
foreach node {x y} {
    set first [dict get $first_col $node]
    set last [expr {$first + [dict get $node_cols $node] - 1}]
    for {set gap 0} {$gap < $gaps} {incr gap} {
        set net [strip_net $node $gap]
        set mid [strip_mid $gap]
        set xs [dict get $bus_x $net]
        set from [expr {min([tcl::mathfunc::min {*}$xs] - 0.6, [site_x $first] + $strap_from - 0.05)}]
        set to [expr {max([tcl::mathfunc::max {*}$xs] + 0.6, [site_x $last] + $strap_to + 0.05)}]
        if {$gap == $reach_p || $gap == $reach_n} {
            if {$node eq "x"} { set from [expr {$float_x + $c1_side - 4.0}] } else { set to [expr {$y_ground_x + $ground_side - 0.1}] }
        }
        rect m4 $from [expr {$mid - $half_strip}] $to [expr {$mid + $half_strip}]
        dict lappend strips $net $mid
        foreach x [dict get $bus_x $net] {
            contact via4 $x $mid
        }
    }
}

# A bus runs from its net's lowest strip up to its stack, and the bus chosen
# for the pin on up to the top edge.
proc pin_clear {x} {
    foreach entry $::pins {
        lassign $entry net x1 y1 x2 y2
        if {$x > $x1 - 2.2 && $x < $x2 + 2.2} { return 0 }
    }
    foreach rail $::rail_pins {
        if {abs($x - $rail) < 2.6} { return 0 }
    }
    return 1
}
set pin_bus {}
foreach node {x y} {
    set best ""
    foreach p [dict get $bus_x ${node}p] {
        foreach n [dict get $bus_x ${node}n] {
            if {![pin_clear $p] || ![pin_clear $n]} { continue }
            if {max($p, $n) + 0.6 + 1.5 > $small_x} { continue }
            if {$best eq "" || abs($p - $n) < abs([lindex $best 0] - [lindex $best 1])} {
                set best [list $p $n]
            }
        }
    }
    if {$best eq ""} { error "no pair of node $node's buses leaves room for its pins" }
    dict set pin_bus ${node}p [lindex $best 0]
    dict set pin_bus ${node}n [lindex $best 1]
}
foreach stack $stacks {
    lassign $stack net x y
    set low [expr {[tcl::mathfunc::min {*}[dict get $strips $net]] - 0.71}]
    set high [expr {$y + 0.71}]
    if {[dict get $pin_bus $net] == $x} {
        if {$y > $top - 3.0} {
            rect m4 [expr {$x - 0.59}] $y [expr {$x + 0.59}] [expr {$top - 0.3}]
        } else {
            set high [expr {$top - 0.04}]
            contact via4 $x [expr {$top - 0.75}]
        }
        contact via3 $x [expr {$top - 0.5}]
        pin $net $x 0.6
    }
    rect m5 [expr {$x - 0.8}] $low [expr {$x + 0.8}] $high
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

# Each NMOS ring reaches the dummy rows in a column gap under it: metal1 on
# the ring's lower side, a via1, and metal2 down across the collecting lines
# and the array to a via2 in the bridge between two dummies of each row. The
# lower row brings in the grounded plates.
set top_row [expr {$all_rows - 1}]
foreach ring [list $nmos_x $nmos_y] {
    set bridge_y [expr {[site_y $top_row] + $dummy_h / 2 + 0.9}]
    set low_y [expr {[site_y 0] + $dummy_h / 2 - 0.9}]
    set ring_mid [expr {$ring_y + 0.3}]
    set gap_x [dict get $ring tie]
    if {$gap_x > [dict get $ring right] - 1.0} { error "the tie of the ring at [dict get $ring left] misses the ring" }
    rect mcon [expr {$gap_x - 0.085}] [expr {$ring_mid - 0.085}] [expr {$gap_x + 0.085}] [expr {$ring_mid + 0.085}]
    rect m1 [expr {$gap_x - 0.2}] [expr {$ring_y + 0.1}] [expr {$gap_x + 0.2}] [expr {$ring_y + 0.5}]
    contact via1 $gap_x $ring_mid
    m2 vss {*}[tie_box $gap_x]
    contact via2 $gap_x $bridge_y
    contact via2 $gap_x $low_y
}

# Pins of the rails on the left side of a ring
foreach net {vdd vss} x $rail_pins {
    set y [expr {$ring_y + $ring_h - 1.0}]
    contact via1 $x $y
    m2 $net [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$top - 0.315}]
    contact via2 $x [expr {$top - 0.5}]
    pin $net $x 0.32
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

port_labels [dict get $sizes ports] 0
finish $cell $root
quit -noprompt
