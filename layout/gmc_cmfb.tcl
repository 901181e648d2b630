# ============================================================================
# gmc_cmfb.tcl   Magic layout of the common-mode feedback amplifier
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]

set cell  gmc_cmfb
set sizes [sizes_read [file join $root design gmc_lpf sizes.json] $cell]
new_cell $cell

set sense   [dict get $sizes sense]
set tail    [dict get $sizes tail]
set degen   [dict get $sizes degeneration]
set load    [dict get $sizes replica_load]
set cascode [dict get $sizes replica_cascode]

if {[dict get $degen segments] != 1} { error "each degeneration resistor is drawn as one bar" }

proc abba_of {device rail args} {
    return [abba $rail [dict get $device m] {*}$args]
}

proc row_of {type device x0 bottom units gate_nets sd_nets} {
    return [mos_row $type $x0 $bottom [dict get $device w] [dict get $device l] $units $gate_nets $sd_nets]
}

# A metal2 bridge carries a resistor track over the metal1 side of its ring
# to the strap of the same net, whose via lands on a short metal1 stub.
proc bridge {net strap_x track_x tracks} {
    set entry [lsearch -index 0 -inline $tracks $net]
    set y [lindex $entry 1]
    set top [expr {$y + $::track_h}]
    rect m1 [expr {$strap_x - 0.2}] $y [expr {$strap_x + 0.2}] $top
    rect m2 [expr {$strap_x - 0.2}] $y [expr {$track_x + 0.2}] $top
    cut via1 $track_x [expr {$y + $::track_h / 2}]
}

set x0 1.2

# ----------------------------------------------------------------------------
# NMOS rows
# ----------------------------------------------------------------------------

set tail_units [mirrored vss [dict get $tail m] {{vss sa1 vbn} {vss sa2 vbn} {vss sb1 vbn} {vss sb2 vbn}}]
set tails [row_of n $tail $x0 1.1 $tail_units {vss vbn} {vss sa1 sa2 sb1 sb2}]

set strips [list p [expr {[dict get $tails top] + 0.5}]]
set pair_a [row_of n $sense $x0 [expr {[lindex $strips end] + 1.1}] \
    [abba_of $sense vss sa1 da vcmfb sa2 outp vcm] {vss outp vcm} {vss sa1 sa2 da vcmfb}]

lappend strips p [expr {[dict get $pair_a top] + 0.5}]
set pair_b [row_of n $sense $x0 [expr {[lindex $strips end] + 1.1}] \
    [abba_of $sense vss sb1 da vcmfb sb2 outn vcm] {vss outn vcm} {vss sb1 sb2 da vcmfb}]

set nmos_top [expr {[dict get $pair_b top] + 0.9}]
set pmos_bottom [expr {$nmos_top + 2.4}]

# ----------------------------------------------------------------------------
# Strap columns
# ----------------------------------------------------------------------------

# The straps of the resistor nets stand right of those of the PMOS rows,
# whose tracks stop short of them. Each resistor net reaches its strap on a
# bridge, and the bridges step down from left to right so that none crosses
# a strap further right.
set right 0
foreach row [list $tails $pair_a $pair_b] {
    set right [expr {max($right, [dict get $row right])}]
}
set row_straps      {vcm da vcmfb fb fa}
set resistor_straps {sa1 sa2 sb1 sb2}
set x [expr {$right + 1.0}]
set strap_x {}
foreach net [concat $row_straps $resistor_straps] {
    dict set strap_x $net $x
    set x [expr {$x + 0.8}]
}
set pmos_track_right [expr {[dict get $strap_x [lindex $row_straps end]] + 0.4}]
set nmos_track_right [expr {$x + 0.2}]
draw_tracks 0.9 $nmos_track_right {vss} 0.1

# ----------------------------------------------------------------------------
# PMOS replicas
# ----------------------------------------------------------------------------

set loads [row_of p $load $x0 [expr {$pmos_bottom + 1.0}] \
    [abba_of $load vdd vdd fb fa vdd vcmfb da] {vdd vcmfb da} {vdd fb fa}]

set n_strip [expr {[dict get $loads top] + 0.5}]
set cascodes [row_of p $cascode $x0 [expr {$n_strip + 1.1}] \
    [abba_of $cascode vdd fb vcmfb da fa vbp vbp] {vdd vbp} {vdd fb fa vcmfb da}]

set pmos_top [expr {[dict get $cascodes top] + 0.9}]
foreach row [list $loads $cascodes] {
    if {[dict get $row right] > $right} { error "a PMOS row runs into the strap columns" }
}
draw_tracks 0.9 $pmos_track_right {vdd} 0.1

# ----------------------------------------------------------------------------
# Degeneration resistors
# ----------------------------------------------------------------------------

# The bars are taller than the NMOS rows, so they get a p-tap ring of their
# own beside the NMOS ring, sharing its right side, and the PMOS rows sit
# over the NMOS rows alone.
set n_ring_right [expr {$pmos_track_right + 0.9}]

# The bar ring keeps the n-well 2 um away, as the NMOS ring below does.
set p_ring_right [expr {max($nmos_track_right + 0.9, $n_ring_right + 3.0)}]
set bar_ring_left [expr {$p_ring_right - 0.6}]

# A bridge leaves its strap on a metal1 stub at the height of its resistor
# track, so short bars are raised until every resistor track is above the
# NMOS tracks, which run past the straps.
set bars {{vss vss} {sa1 sa2} {sb1 sb2} {vss vss}}
set top_nets [concat vss [lreverse $resistor_straps]]
set track_count [llength $::tracks]
set bar_bottom 1.6
set lowest [expr {[dict get $pair_b top] - $::track_h + $::track_pitch}]
set rise [expr {$lowest - [resistor_tracks_base $bar_bottom [dict get $degen l]]}]
if {$rise > 0} { set bar_bottom [expr {$bar_bottom + $rise}] }
set resistors [resistor_row [expr {$bar_ring_left + 1.2}] $bar_bottom [dict get $degen l] $bars $top_nets vss 0.6 \
    [dict get $degen w]]
set resistor_tracks [lrange $::tracks $track_count end]
set resistor_right [dict get $resistors right]
draw_tracks [expr {$bar_ring_left + 0.9}] $resistor_right {vss} [expr {$bar_ring_left + 0.1}]

# ----------------------------------------------------------------------------
# Straps and bridges
# ----------------------------------------------------------------------------

dict for {net x} $strap_x {
    strap $x $net
}
foreach net $resistor_straps {
    bridge $net [dict get $strap_x $net] [expr {$bar_ring_left + 1.2}] $resistor_tracks
}

# ----------------------------------------------------------------------------
# Guard rings and labels
# ----------------------------------------------------------------------------

ptap_ring 0 0 $p_ring_right $nmos_top vss
tap_ring psd psc $bar_ring_left 0 [expr {$resistor_right + 1.2}] [expr {[dict get $resistors top] + 0.9}]
ntap_ring 0 $pmos_bottom $n_ring_right $pmos_top vdd
foreach {type y} $strips {
    tap_strip $type 0 $p_ring_right $y
}
tap_strip n 0 $n_ring_right $n_strip

port_labels [dict get $sizes ports] 0.9
net_labels {sa1 sa2 sb1 sb2 da fa fb} 0.9
finish $cell $root
quit -noprompt
