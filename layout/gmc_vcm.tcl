# ============================================================================
# gmc_vcm.tcl   Magic layout of the common-mode reference divider
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]

set cell  gmc_vcm
set sizes [sizes_read [file join $root design gmc_lpf sizes.json] $cell]
new_cell $cell

set upper [dict get $sizes divider_top]
set lower [dict get $sizes divider_bottom]
if {[dict get $upper l] != [dict get $lower l] || [dict get $upper w] != [dict get $lower w]} {
    error "the two halves of the divider must use equal segments"
}

# ----------------------------------------------------------------------------
# Series chain
# ----------------------------------------------------------------------------

# The chain runs from vdd through the upper segments to vcm and through the
# lower ones to vss, and node k follows segment k. The bottom heads of
# segments 2k-1 and 2k are joined, so an odd segment ends at its bottom head
# and an even one at its top head.
set upper_count [dict get $upper segments]
set count [expr {$upper_count + [dict get $lower segments]}]
set nodes [list vdd]
for {set index 1} {$index < $count} {incr index} {
    if {$index < $upper_count} {
        lappend nodes xrt_$index
    } elseif {$index == $upper_count} {
        lappend nodes vcm
    } else {
        lappend nodes xrb_[expr {$index - $upper_count}]
    }
}
lappend nodes vss

set segments {}
for {set index 1} {$index <= $count} {incr index} {
    set start [lindex $nodes [expr {$index - 1}]]
    set end   [lindex $nodes $index]
    set half  [expr {$index <= $upper_count ? "upper" : "lower"}]
    if {$index % 2} {
        lappend segments [list $half $end $start]
    } else {
        lappend segments [list $half $start $end]
    }
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# Pairs of segments joined at the bottom are placed whole. This order, with
# a negative entry for a pair placed the other way round, gives the pattern
# L L U U L L U L L U U L L (U upper, L lower), so both halves have their
# centroid at the middle bar and a gradient leaves the ratio alone.
set order {4 1 7 -3 5 2 6}

set row {}
foreach entry $order {
    set pair [lrange $segments [expr {2 * abs($entry) - 2}] [expr {2 * abs($entry) - 1}]]
    if {$entry < 0} { set pair [lreverse $pair] }
    lappend row {*}$pair
}
if {[llength $row] != $count || [llength [lsort -unique $row]] != $count} {
    error "the placement order does not hold each of the $count segments once"
}

set upper_sum 0
set position 0
foreach segment $row {
    incr position
    if {[lindex $segment 0] eq "upper"} { incr upper_sum $position }
}
if {$upper_sum * 2 != $upper_count * ($count + 1)} {
    error "the upper segments are not centred in the row"
}

# ----------------------------------------------------------------------------
# Resistor row
# ----------------------------------------------------------------------------

set bars [list {vss vss}]
foreach segment $row {
    lappend bars [lrange $segment 1 2]
}
lappend bars {vss vss}

set top_nets [list vss]
foreach bar $bars {
    if {[lindex $bar 1] ni $top_nets} { lappend top_nets [lindex $bar 1] }
}
lappend top_nets vcm

set resistors [resistor_row 1.2 1.6 [dict get $upper l] $bars $top_nets vss 0.6 [dict get $upper w]]
set right [dict get $resistors right]
draw_tracks 0.9 $right {vss} 0.1

# ----------------------------------------------------------------------------
# Guard ring and ports
# ----------------------------------------------------------------------------

ptap_ring 0 0 [expr {$right + 1.2}] [expr {[dict get $resistors top] + 0.9}] vss

port_labels [dict get $sizes ports] 0.9
net_labels [lsearch -all -inline -not [lrange $nodes 1 end-1] vcm] 0.9
finish $cell $root
quit -noprompt
