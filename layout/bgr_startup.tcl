source [file join [file dirname [info script]] common.tcl]
layout_begin bgr_startup

# DEVICES
# Name, kind, size and its net at source, drain and gate, west to east in each row
set p_row {
    MP1 {w 0.6 l 20} VDDA load a
    MP2 {w 0.6 l 20} load kick a
    MP3 {w 0.42 l 0.25} VDDA kick_n kick
    MP4 {w 0.42 l 1} VDDA inject kick_n
    MP8 {w 0.42 l 0.25} inject gated sense
    MP5 {w 0.42 l 0.25} gated a bg_en_n
    MP7 {w 0.42 l 0.25} VDDA bg_en_n bg_en
    MP6 {w 2 l 8} VDDA sense gate
}
set n_row {
    MN1 {w 0.42 l 4} VSS kick a
    MN9 {w 0.42 l 0.15} VSS kick_n kick
    MN7 {w 0.42 l 0.15} VSS kick bg_en_n
    MN10 {w 0.42 l 0.15} VSS bg_en_n bg_en
    MN2_1 {w 1.75 l 1} VSS sense ibias
    MN2_2 {w 1.75 l 1} VSS sense ibias
}
set cap {w 10 l 10}                     ;# MN8, gate on kick

# FLOORPLAN
# The VSS strap and rail run along the south edge, VDDA along the north edge.
# MN8 stands at the west end of the NMOS row; the channel between the rows holds
# one track a net, in this order from the north.
set strap_width 2.0
set tracks {gate sense inject a kick_n kick bg_en_n bg_en ibias}
set track_pitch 0.6
set gap 0.6                             ;# between guard rings of neighbours
set x0 0.3

# WIRES
set wire_width_h 0.28
set wire_width_v 0.23
set wire_ends 1

# GENERATOR GEOMETRY
# Every size is drawn once as a probe (probe_mos) and its contacts and ring are read back

# Gates face the rails and sources and drains the channel. The ring side under
# each rail carries contacts up to metal1.
set p_options {topc 1 botc 0 viagt 100}
set n_options {topc 0 botc 1 viagb 100}
set cap_options {topc 1 botc 0 viagb 100}

set devices [dict create]
set ends [dict create]
proc record {name x y size geometry} {
    global devices
    dict set devices $name [dict create x $x y $y size $size geometry $geometry]
}
proc at {name key} {
    global devices
    set device [dict get $devices $name]
    lassign [dict get $device geometry $key] dx dy
    list [expr {[dict get $device x] + $dx}] [expr {[dict get $device y] + $dy}]
}
proc reach {net x} {
    global ends
    dict lappend ends $net $x
}

# Source joined to the west side of its own ring in local interconnect
proc tie_source {name} {
    global devices
    set device [dict get $devices $name]
    set l [dict get $device size l]
    lassign [at $name source] x y
    set ring [expr {[dict get $device x] - $l / 2.0 - 0.715}]
    rect locali [expr {$ring - 0.085}] [expr {$y - 0.2}] [expr {$x + 0.085}] [expr {$y + 0.2}]
}

# NMOS ROW
# Gate contacts high enough over the VSS strap for their metal3
set probe_n [dict create]
foreach {name size source drain gate} $n_row {
    if {![dict exists $probe_n $size]} {dict set probe_n $size [probe_mos n $size {*}$n_options]}
}
set cap_geometry [probe_mos n $cap {*}$cap_options]
set n_gate_y [expr {$strap_width + 0.3 + 0.185 + 0.035}]
set x [expr {$x0 + 2 * [lindex [dict get $cap_geometry half] 0] + $gap + 0.2}]
set n_ring_top 0
set n_rail $n_gate_y
foreach {name size source drain gate} $n_row {
    set geometry [dict get $probe_n $size]
    set half [lindex [dict get $geometry half] 0]
    set x [expr {$x + $half}]
    set y [expr {$n_gate_y - [lindex [dict get $geometry gate] 1]}]
    place_device $name sky130_fd_pr__nfet_01v8 $x $y 0 {*}$size nf 1 {*}$n_options
    record $name $x $y $size $geometry
    set n_rail [expr {min($n_rail, $y + [lindex [dict get $geometry south] 1] + 0.115)}]
    set n_ring_top [expr {max($n_ring_top, $y + [lindex [dict get $geometry north] 1])}]
    set x [expr {$x + $half + $gap}]
}

# MN8 at the west end, low enough that its south ring and both contacts meet the rail
set geometry $cap_geometry
lassign [dict get $geometry half] half_x half_y
set cap_x [expr {$x0 + $half_x}]
set cap_y [expr {$x0 + $half_y}]
place_device MN8 sky130_fd_pr__nfet_01v8 $cap_x $cap_y 0 {*}$cap nf 1 {*}$cap_options
record MN8 $cap_x $cap_y $cap $geometry
set cap_top [expr {$cap_y + $half_y}]
foreach key {source drain} {
    lassign [at MN8 $key] x y
    set ring [expr {$key eq "source" ? $cap_x - [dict get $cap l] / 2.0 - 0.715 : $cap_x + [dict get $cap l] / 2.0 + 0.715}]
    rect locali [expr {min($x, $ring) - 0.085}] [expr {$y - 0.2}] [expr {max($x, $ring) + 0.085}] [expr {$y + 0.2}]
}

# PMOS ROW
# North rings on one line under the VDDA rail. Devices over MN8 clear it, and the
# channel under the row holds every track.
set probe_p [dict create]
foreach {name size source drain gate} $p_row {
    if {![dict exists $probe_p $size]} {dict set probe_p $size [probe_mos p $size {*}$p_options]}
}
set channel_top [expr {$n_ring_top + 1.0 + ([llength $tracks] - 1) * $track_pitch + 0.9}]
set cap_east [expr {$cap_x + $half_x}]
set p_ring_y 0
set x $x0
foreach {name size source drain gate} $p_row {
    set geometry [dict get $probe_p $size]
    lassign [dict get $geometry half] half half_height
    set north [lindex [dict get $geometry north] 1]
    if {$x < $cap_east} {set p_ring_y [expr {max($p_ring_y, $cap_top + 0.6 + $north + $half_height)}]}
    set p_ring_y [expr {max($p_ring_y, $channel_top + $north - [lindex [dict get $geometry south] 1])}]
    set x [expr {$x + 2 * $half + $gap}]
}

# Each device gets its own stretch of nwell down to its bottom; the stretches abut
set nwells {}
set x $x0
set p_south $p_ring_y
foreach {name size source drain gate} $p_row {
    set geometry [dict get $probe_p $size]
    lassign [dict get $geometry half] half half_height
    set west [expr {$x == $x0 ? $x0 : $x - $gap / 2.0}]
    set x [expr {$x + $half}]
    set y [expr {$p_ring_y - [lindex [dict get $geometry north] 1]}]
    place_device $name sky130_fd_pr__pfet_01v8 $x $y 0 {*}$size nf 1 {*}$p_options
    record $name $x $y $size $geometry
    set p_south [expr {min($p_south, $y + [lindex [dict get $geometry south] 1])}]
    set nwell_top [expr {$y + $half_height}]
    lappend nwells [list $west [expr {$y - $half_height}] [expr {$x + $half + $gap / 2.0}]]
    set x [expr {$x + $half + $gap}]
}
set width [expr {$x - $gap + 0.6}]
set p_gate_y [lindex [at MP1 gate] 1]
set height [expr {$p_gate_y + 0.185 + 0.3 + $strap_width}]
lset nwells end 2 [expr {$width - 0.6}]
foreach stretch $nwells {
    lassign $stretch west bottom east
    rect nwell $west $bottom $east $nwell_top
}

# TRACKS
set track_top [expr {$p_south - 0.9}]
set track_y [dict create]
set i 0
foreach net $tracks {
    dict set track_y $net [expr {$track_top - $i * $track_pitch}]
    incr i
}
if {[dict get $track_y [lindex $tracks end]] < $n_ring_top + 1.0} {error "the channel is too short for its tracks"}

# SOURCES, DRAINS AND GATES
# Sources and drains go straight into the channel on metal1, gates over the
# device on metal3
foreach row [list $p_row $n_row] {
    foreach {name size source drain gate} $row {
        foreach {key net} [list source $source drain $drain] {
            lassign [at $name $key] x y
            if {$net in {VDDA VSS}} {
                if {$key eq "source"} {tie_source $name}
                continue
            }
            if {![dict exists $track_y $net]} continue
            set ty [dict get $track_y $net]
            vwire metal1 $x $y $ty
            via1 $x $ty
            reach $net $x
        }
        lassign [at $name gate] x y
        set ty [dict get $track_y $gate]
        via12 $x $y x
        vwire metal3 $x $y $ty 0.3
        via2 $x $ty
        reach $gate $x
    }
}

# MP1 and MP2 share their gate, and MP1's drain is MP2's source, as MP8's drain is MP5's
foreach {first second} {MP1 MP2 MP8 MP5} {
    lassign [at $first drain] x1 y
    lassign [at $second source] x2 y
    rect metal1 [expr {$x1 - 0.115}] [expr {$y - 0.15}] [expr {$x2 + 0.115}] [expr {$y + 0.15}]
}
lassign [at MP1 gate] x1 y
lassign [at MP2 gate] x2 y
set bar [expr {[dict get $devices MP1 size l] / 2.0 - 0.2}]
rect metal1 [expr {$x1 + $bar}] [expr {$y - 0.115}] [expr {$x2 - $bar}] [expr {$y + 0.115}]

# MN8's gate bar down to kick over its own channel
lassign [at MN8 gate] x y
set ty [dict get $track_y kick]
vwire metal1 $x $y $ty
via1 $x $ty
reach kick $x

# a, bg_en and gate leave through the east edge, ibias through the west edge
foreach net {a bg_en gate} {reach $net [expr {$width - 0.14}]}
reach ibias 0.14
dict for {net xs} $ends {
    set xs [lsort -real $xs]
    hwire metal2 [dict get $track_y $net] [lindex $xs 0] [lindex $xs end]
}

# RAILS AND STRAPS
# Metal1 rails over the ring contacts, with metal3 straps above them
set p_rail [expr {$p_ring_y - 0.115}]
rect metal1 0 0 $width $n_rail
rect metal1 0 $p_rail $width $height
set vdda_y [expr {$height - $strap_width}]
for {set x 1.5} {$x < $width - 1.0} {set x [expr {$x + 4.0}]} {
    via12 $x [expr {$strap_width / 2.0}]
    via12 $x [expr {($p_rail + $height) / 2.0}]
}

# PORTS
pin VDDA 1 metal3 0 $vdda_y $width $height
pin VSS 2 metal3 0 0 $width $strap_width
foreach {net index} {bg_en 3 gate 5 a 6} {
    set y [dict get $track_y $net]
    pin $net $index metal2 [expr {$width - 0.5}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]
}
set y [dict get $track_y ibias]
pin ibias 4 metal2 0 [expr {$y - 0.25}] 0.5 [expr {$y + 0.25}]

layout_end bgr_startup build/layout
