# ============================================================================
# gmc_transconductor.tcl   Magic layout of the degenerated transconductor
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]

set cell  gmc_transconductor
set sizes [sizes_read [file join $root design gmc_lpf sizes.json] $cell]
new_cell $cell

set input   [dict get $sizes input]
set tail    [dict get $sizes tail]
set load    [dict get $sizes load]
set cascode [dict get $sizes cascode]
set degen   [dict get $sizes degeneration]

proc abba_of {device rail args} {
    return [abba $rail [dict get $device m] {*}$args]
}

# ----------------------------------------------------------------------------
# Degeneration resistor
# ----------------------------------------------------------------------------

# Segments run in series from s1 to s2 and turn at alternate ends, with a
# dummy bar at each end of the row.
set segments [dict get $degen segments]
set bars [list {vss vss}]
set previous s1
for {set index 1} {$index <= $segments} {incr index} {
    set next [expr {$index == $segments ? "s2" : "xr_$index"}]
    if {$index % 2} {
        lappend bars [list $next $previous]
    } else {
        lappend bars [list $previous $next]
    }
    set previous $next
}
lappend bars {vss vss}
set top_nets [list vss]
foreach bar $bars {
    if {[lindex $bar 1] ni $top_nets} { lappend top_nets [lindex $bar 1] }
}

set x0 1.2
set resistors [resistor_row $x0 1.6 [dict get $degen l] $bars $top_nets vss 0.6]

# ----------------------------------------------------------------------------
# Transistor rows
# ----------------------------------------------------------------------------

set strips [list p [expr {[dict get $resistors top] + 0.5}]]
set tails [mos_row n $x0 [expr {[lindex $strips end] + 1.1}] \
    [dict get $tail w] [dict get $tail l] [abba_of $tail vss vss s1 s2 vss vbn vbn] {vss vbn} {vss s1 s2}]

lappend strips p [expr {[dict get $tails top] + 0.5}]
set inputs [mos_row n $x0 [expr {[lindex $strips end] + 1.1}] \
    [dict get $input w] [dict get $input l] [abba_of $input vss s1 outn outp s2 inp inn] {vss inp inn} {vss s1 s2 outn outp}]

set nmos_top [expr {[dict get $inputs top] + 0.9}]
set pmos_bottom [expr {$nmos_top + 2.4}]

set loads [mos_row p $x0 [expr {$pmos_bottom + 1.0}] \
    [dict get $load w] [dict get $load l] [abba_of $load vdd vdd d1 d2 vdd vcmfb vcmfb] {vdd vcmfb} {vdd d1 d2}]

lappend strips n [expr {[dict get $loads top] + 0.5}]
set cascodes [mos_row p $x0 [expr {[lindex $strips end] + 1.1}] \
    [dict get $cascode w] [dict get $cascode l] [abba_of $cascode vdd d1 outn outp d2 vbp vbp] {vdd vbp} {vdd d1 d2 outn outp}]

set pmos_top [expr {[dict get $cascodes top] + 0.9}]

# ----------------------------------------------------------------------------
# Straps and tracks
# ----------------------------------------------------------------------------

set right 0
foreach row [list $resistors $tails $inputs $loads $cascodes] {
    set right [expr {max($right, [dict get $row right])}]
}
set x [expr {$right + 1.0}]
foreach net {s1 s2 outn outp d1 d2} {
    strap $x $net
    set x [expr {$x + 0.8}]
}
set track_right [expr {$x + 0.2}]
draw_tracks 0.9 $track_right {vss vdd} 0.1

# ----------------------------------------------------------------------------
# Guard rings and ports
# ----------------------------------------------------------------------------

set ring_right [expr {$track_right + 0.9}]
ptap_ring 0 0 $ring_right $nmos_top vss
ntap_ring 0 $pmos_bottom $ring_right $pmos_top vdd
foreach {type y} $strips {
    tap_strip $type 0 $ring_right $y
}

port_labels [dict get $sizes ports] 0.9
set inner_nets [list s1 s2 d1 d2]
for {set index 1} {$index < $segments} {incr index} { lappend inner_nets xr_$index }
net_labels $inner_nets 0.9
finish $cell $root
quit -noprompt
