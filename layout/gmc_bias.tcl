# ============================================================================
# gmc_bias.tcl   Magic layout of the constant-gm bias core
# ============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib.tcl]

set cell  gmc_bias
set sizes [sizes_read [file join $root design gmc_lpf sizes.json] $cell]
new_cell $cell

set diode    [dict get $sizes core_diode]
set sources  [dict get $sizes core_source]
set mirror   [dict get $sizes core_mirror]
set resistor [dict get $sizes core_resistor]
set startup  [dict get $sizes startup]
set pullup   [dict get $sizes startup_pullup]
set sense    [dict get $sizes startup_sense]
set sink     [dict get $sizes cascode_sink]
set cascode  [dict get $sizes cascode_diode]

# ----------------------------------------------------------------------------
# Local placement helpers
# ----------------------------------------------------------------------------

proc sized {units device} {
    return [lmap unit $units {concat $unit [dict get $device w] [dict get $device l]}]
}

# A row like mos_row whose units {left right gate w l} each carry their own
# size, bottoms aligned. Contacts shrink to one cut on a minimum-width device,
# where the usual 0.2 um inset would leave no room for one.
proc device_row {type x0 bottom units gate_nets sd_nets} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set y0 [expr {$bottom + 1.6 + $::track_pitch * ([llength $gate_nets] - 1)}]
    set tallest 0
    foreach unit $units {
        set tallest [expr {max($tallest, [lindex $unit 3])}]
    }
    set gates [channel $gate_nets [expr {$y0 - 1.3}] -1]
    set drains [channel $sd_nets [expr {$y0 + $tallest + 0.6}] 1]

    set x $x0
    foreach unit $units {
        lassign $unit left right gate w l
        set y1 [expr {$y0 + $w}]
        set inset [expr {min(0.2, ($w - 0.17) / 2.0)}]
        set gate_x [expr {$x + $::sd_w}]
        set end [expr {$gate_x + $l + $::sd_w}]

        # device
        rect $diff $x $y0 $end $y1
        rect poly $gate_x [expr {$y0 - 0.9}] [expr {$gate_x + $l}] [expr {$y1 + 0.2}]
        rect $contact [expr {$x + 0.2}] [expr {$y0 + $inset}] [expr {$x + 0.4}] [expr {$y1 - $inset}]
        rect $contact [expr {$end - 0.4}] [expr {$y0 + $inset}] [expr {$end - 0.2}] [expr {$y1 - $inset}]

        # source and drain
        set base [expr {$y0 + $inset - 0.1}]
        tap_to_track [expr {$x + 0.3}] $base [dict get $drains $left]
        tap_to_track [expr {$end - 0.3}] $base [dict get $drains $right]

        # gate
        set center [expr {$gate_x + $l / 2.0}]
        rect pc [expr {$center - 0.17}] [expr {$y0 - 0.8}] [expr {$center + 0.17}] [expr {$y0 - 0.46}]
        rect li [expr {$center - 0.2}] [expr {$y0 - 0.83}] [expr {$center + 0.2}] [expr {$y0 - 0.43}]
        tap_to_track $center [expr {$y0 - 0.6}] [dict get $gates $gate]

        set x [expr {$end + $::unit_gap}]
    }
    set top [expr {$y0 + $tallest + 0.6 + $::track_pitch * ([llength $sd_nets] - 1) + $::track_h}]
    return [dict create bottom $bottom top $top right [expr {$x - $::unit_gap}]]
}

# ----------------------------------------------------------------------------
# Core resistor
# ----------------------------------------------------------------------------

# Segments run in series from rs to vss and turn at alternate ends, with a
# dummy bar at each end of the row.
set segments [dict get $resistor segments]
set bars [list {vss vss}]
set previous rs
for {set index 1} {$index <= $segments} {incr index} {
    set next [expr {$index == $segments ? "vss" : "xr_$index"}]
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
set resistors [resistor_row $x0 1.6 [dict get $resistor l] $bars $top_nets vss 0.6 [dict get $resistor w]]

# ----------------------------------------------------------------------------
# NMOS rows
# ----------------------------------------------------------------------------

# The core diode sits at the centre of the core source units, half of each
# in each of two rows, and its two halves face opposite ways.
set diode_count  [dict get $diode m]
set source_count [dict get $sources m]
if {$diode_count % 2 || $source_count % 4} {
    error "the core rows need an even diode count and a source count divisible by 4, not $diode_count and $source_count"
}
if {[dict get $diode w] != [dict get $sources w] || [dict get $diode l] != [dict get $sources l]} {
    error "the core diode and core source must be the same unit device"
}

set core_rows {}
foreach flip {0 1} {
    set centre {}
    for {set index 0} {$index < $diode_count / 2} {incr index} {
        lappend centre [expr {($index + $flip) % 2 ? {vbn vss vbn} : {vss vbn vbn}}]
    }
    lappend core_rows [concat [list {vss vss vss}] \
        [lrepeat [expr {$source_count / 4}] {rs pd vbn}] $centre \
        [lrepeat [expr {$source_count / 4}] {pd rs vbn}] [list {vss vss vss}]]
}

set strips [list p [expr {[dict get $resistors top] + 0.5}]]
set core_low [mos_row n $x0 [expr {[lindex $strips end] + 1.1}] \
    [dict get $diode w] [dict get $diode l] [lindex $core_rows 0] {vss vbn} {vss rs pd vbn}]

lappend strips p [expr {[dict get $core_low top] + 0.5}]
set core_high [mos_row n $x0 [expr {[lindex $strips end] + 1.1}] \
    [dict get $diode w] [dict get $diode l] [lindex $core_rows 1] {vss vbn} {vss rs pd vbn}]

# Cascode sink and start-up sense in A B B A, start-up device beyond the dummy
if {[dict get $sink m] != [dict get $sense m]} {
    error "the cascode sink and start-up sense need the same count of copies"
}
set units [concat \
    [sized [abba vss [dict get $sink m] vss vbp su vss vbn vbn] $sink] \
    [sized [lrepeat [dict get $startup m] {vss pd su}] $startup]]

lappend strips p [expr {[dict get $core_high top] + 0.5}]
set sinks [device_row n $x0 [expr {[lindex $strips end] + 1.1}] $units {vss vbn su} {vss vbp su pd}]

set nmos_top [expr {[dict get $sinks top] + 0.9}]
set nmos_count [llength $::tracks]

# ----------------------------------------------------------------------------
# PMOS rows
# ----------------------------------------------------------------------------

set pmos_bottom [expr {$nmos_top + 2.4}]

# Core mirror in A B B A, cascode diode beyond the dummy
set units [concat \
    [sized [abba vdd [dict get $mirror m] vdd pd vbn vdd pd pd] $mirror] \
    [sized [lrepeat [dict get $cascode m] {vdd vbp vbp}] $cascode]]
set mirrors [device_row p $x0 [expr {$pmos_bottom + 1.0}] $units {vdd pd vbp} {vdd pd vbn vbp}]

# Start-up pull-up, two devices in series
set units [sized [concat [lrepeat [dict get $pullup m] {su pu vss}] [lrepeat [dict get $pullup m] {pu vdd vss}]] $pullup]

lappend strips n [expr {[dict get $mirrors top] + 0.5}]
set pullups [device_row p $x0 [expr {[lindex $strips end] + 1.1}] $units {vss} {vdd su pu}]

set pmos_top [expr {[dict get $pullups top] + 0.9}]

# ----------------------------------------------------------------------------
# Straps and tracks
# ----------------------------------------------------------------------------

set right 0
foreach row [list $resistors $core_low $core_high $sinks $mirrors $pullups] {
    set right [expr {max($right, [dict get $row right])}]
}
set x [expr {$right + 1.0}]
foreach net {rs vbn pd su vbp vss} {
    strap $x $net
    set x [expr {$x + 0.8}]
}
set track_right [expr {$x + 0.2}]

# The pull-up gates put a vss track inside the n-well, where it must not run
# onto the vdd ring. Each well therefore draws its own tracks and rails.
set all $::tracks
set ::tracks [lrange $all 0 [expr {$nmos_count - 1}]]
draw_tracks 0.9 $track_right {vss} 0.1
set ::tracks $all
draw_tracks 0.9 $track_right {vdd} 0.1

# ----------------------------------------------------------------------------
# Guard rings and labels
# ----------------------------------------------------------------------------

set ring_right [expr {$track_right + 0.9}]
ptap_ring 0 0 $ring_right $nmos_top vss
ntap_ring 0 $pmos_bottom $ring_right $pmos_top vdd
foreach {type y} $strips {
    tap_strip $type 0 $ring_right $y
}

# Internal nets named for the testbenches (.ic on pd)
set inner_nets [list pd su pu rs]
for {set index 1} {$index < $segments} {incr index} { lappend inner_nets xr_$index }
net_labels $inner_nets 0.9
port_labels [dict get $sizes ports] 0.9
finish $cell $root
quit -noprompt
