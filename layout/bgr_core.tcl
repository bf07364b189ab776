source [file join [file dirname [info script]] common.tcl]
layout_begin bgr_core

# MIRROR LEGS
set leg_w 2                             ;# unit width (um)
set leg_l 8                             ;# unit length (um)
set leg_units 6                         ;# units in each of MP1, MP2 and MP3

# POWER GATE
set power_gate {w 0.42 l 0.5}

# RESISTOR LENGTHS
# Lengths in um at W = 0.69, equal to the schematic's
set res_length {r1 31.35 r0 13 r4 31.02}

# RESISTOR ROW
# West to east: instance, length, top net, bottom net. R1a and R1b alternate
# about R0 and R4 takes both ends, so every resistor has its centroid on R0.
set res_row {
    {RD1  r1 VSS   VSS}
    {R4A  r4 vbg   r4_1}
    {R1A1 r1 a     r1a_1}
    {R1B1 r1 b     r1b_1}
    {R1A2 r1 r1a_2 r1a_1}
    {R1B2 r1 r1b_2 r1b_1}
    {R0   r0 b     q2_emitter}
    {R1B3 r1 r1b_2 r1b_3}
    {R1A3 r1 r1a_2 r1a_3}
    {R1B4 r1 VSS   r1b_3}
    {R1A4 r1 VSS   r1a_3}
    {R4B  r4 VSS   r4_1}
    {RD2  r1 VSS   VSS}
}

# PNP ARRAY
# North row first: a is Q1, q a unit of the 8x device, d a shorted dummy
set pnp_roles {
    {d d d d d}
    {d q q q d}
    {d q a q d}
    {d q q q d}
    {d d d d d}
}

# GENERATOR OFFSETS
# Contacts and guard rings of the kit's generators, measured from the device centre
proc mos_sd_x {l} {expr {$l / 2.0 + 0.145}}
proc mos_gate_y {w} {expr {$w / 2.0 + 0.32}}
proc mos_ring_x {l} {expr {$l / 2.0 + 0.715}}
proc mos_ring_y {w} {expr {$w / 2.0 + 0.83}}
proc res_contact_y {l} {expr {$l / 2.0 + 1.0}}
proc res_ring_y {l} {expr {$l / 2.0 + 2.645}}
set res_ring_x 0.91
set pnp_pitch 6.44
set pnp_emitter 3.35                    ;# emitter centre from the cell's corner
set pnp_collector_li 0.625              ;# inner edge of the collector ring, from the west edge
set pnp_base_li 0.945                   ;# outer edge of the base ring
set pnp_emitter_li 1.615                ;# west edge of the emitter

# WIRES
set wire_width_h 0.3
set wire_width_v 0.5
set wire_ends 0

# A guard-ring tap from local interconnect up to metal2
proc ring_tap {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y
}

# Tracks along one side: each net takes the first track that is free over its span
proc pack_tracks {spans} {
    set ends {}
    set result {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] >= $x1 - 1.0} {incr track}
        if {$track == [llength $ends]} {lappend ends $x2} else {lset ends $track $x2}
        lappend result $net $track
    }
    return $result
}

# FLOORPLAN
set strap_width 2.0
set track_pitch 1.0
set block_y 5.0
set power_gate_x 2.0
set vdda_west_x 4.6
set pnp_x 32.5
set jog_x 66.0
set res_x 68.5                          ;# centre of the first resistor
set res_pitch 2.3
set res_bottom 8.0                      ;# bottom contacts of the longest pieces

set north_taps {}                       ;# net, x, y: metal3 up to the net's track
set vss_taps {}                         ;# x, y: metal3 down to the VSS strap
set vdda_taps {}                        ;# x, y, width: metal3 up to the VDDA strap

# MIRROR LEGS
# Two columns of units, the east one holding the west one's legs in reverse
# order, so each leg's centroid is the block's. Sources face outward and drains
# face the channel between the columns, where the leg and gate lines run.
if {$leg_units % 2} {error "leg_units must be even for the two-column centroid"}
set sequence {}
for {set k 0} {$k < $leg_units} {incr k} {
    if {$k % 2} {lappend sequence C B A} else {lappend sequence A B C}
}
set leg_device {A {MP1 a} B {MP2 b} C {MP3 vbg}}
set rows [expr {[llength $sequence] / 2}]

set sd_x [mos_sd_x $leg_l]
set gate_y [mos_gate_y $leg_w]
set ring_x [mos_ring_x $leg_l]
set ring_y [mos_ring_y $leg_w]
set west_x [expr {$vdda_west_x + $ring_x + 0.885}]
set channel_x [expr {$west_x + $ring_x + 0.9}]
set line_x [dict create]
foreach net {a b gate vbg} {
    dict set line_x $net $channel_x
    set channel_x [expr {$channel_x + 1.0}]
}
set east_x [expr {$channel_x - 1.0 + 0.9 + $ring_x}]
set vdda_east_x [expr {$east_x + $ring_x + 0.885}]

set count [dict create A 0 B 0 C 0]
set line_bottom [expr {$block_y + $ring_y - 0.8}]
for {set i 0} {$i < [llength $sequence]} {incr i} {
    set leg [lindex $sequence $i]
    lassign [dict get $leg_device $leg] device net
    dict incr count $leg
    set row [expr {$i % $rows}]
    set cy [expr {$block_y + $ring_y + $row * 2 * $ring_y}]
    if {$i < $rows} {
        set cx $west_x
        set side -1
        set vdda_x $vdda_west_x
    } else {
        set cx $east_x
        set side 1
        set vdda_x $vdda_east_x
    }
    place_device ${device}_[dict get $count $leg] sky130_fd_pr__pfet_01v8 $cx $cy 0 \
        w $leg_w l $leg_l nf 1

    # source and well to VDDA
    set source_x [expr {$cx + $side * $sd_x}]
    via1 $source_x $cy
    ring_tap [expr {$cx + $side * $ring_x}] $cy
    hwire metal2 $cy $source_x $vdda_x
    via2 $vdda_x $cy

    # drain to its leg line, the east column's stubs above the west column's
    set drain_x [expr {$cx - $side * $sd_x}]
    set drain_y [expr {$cy + $side * 0.4}]
    via1 $drain_x $drain_y
    hwire metal2 $drain_y $drain_x [dict get $line_x $net]
    via2 [dict get $line_x $net] $drain_y

    # gate to the gate line
    set poly_x [expr {$cx - $side * ($leg_l / 2.0 - 0.5)}]
    via1 $poly_x [expr {$cy + $gate_y}]
    hwire metal2 [expr {$cy + $gate_y}] $poly_x [dict get $line_x gate]
    via2 [dict get $line_x gate] [expr {$cy + $gate_y}]
}
set mirror_top [expr {$block_y + 2 * $rows * $ring_y}]
foreach net {a b gate vbg} {
    lappend north_taps [list $net [dict get $line_x $net] $line_bottom]
}
lappend vdda_taps [list $vdda_west_x $line_bottom 0.8] [list $vdda_east_x $line_bottom 0.8]

# POWER GATE
# MP4 sits west of the mirror beside its top row: drain up to the gate track,
# source on the west VDDA line, gate out to the west edge as bg_en
set gate_l [dict get $power_gate l]
set gate_w [dict get $power_gate w]
set cy [expr {$block_y + $ring_y + ($rows - 1) * 2 * $ring_y}]
place_device MP4 sky130_fd_pr__pfet_01v8 $power_gate_x $cy 0 {*}$power_gate nf 1
set source_x [expr {$power_gate_x + [mos_sd_x $gate_l]}]
via1 $source_x $cy
ring_tap [expr {$power_gate_x + [mos_ring_x $gate_l]}] $cy
hwire metal2 $cy $source_x $vdda_west_x
via2 $vdda_west_x $cy
set drain_x [expr {$power_gate_x - [mos_sd_x $gate_l]}]
via12 $drain_x $cy
lappend north_taps [list gate $drain_x $cy]
set bg_en_y [expr {$cy + [mos_gate_y $gate_w]}]
via1 $power_gate_x $bg_en_y
hwire metal2 $bg_en_y 0 $power_gate_x

# PNP ARRAY
# A dummy has its emitter, base and collector joined in local interconnect. The
# dummies of the bottom row also take the collector rings down to the VSS strap.
set join_y [expr {$block_y + $pnp_emitter + $pnp_pitch / 2.0}]
set q2_columns [dict create]
set unit 2
set dummy 1
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        set role [lindex $pnp_roles [expr {4 - $r}] $c]
        set x [expr {$pnp_x + $c * $pnp_pitch}]
        set y [expr {$block_y + $r * $pnp_pitch}]
        switch $role {
            a {set name Q1}
            q {set name Q$unit; incr unit}
            d {set name QD$dummy; incr dummy}
            default {error "unknown pnp role $role"}
        }
        place_device $name sky130_fd_pr__pnp_05v5_W3p40L3p40 $x $y
        set ex [expr {$x + $pnp_emitter}]
        set ey [expr {$y + $pnp_emitter}]

        # base to collector, and for a dummy the emitter too
        set bridge_end [expr {$role eq "d" ? $pnp_emitter_li + 0.085 : $pnp_base_li + 0.1}]
        rect locali [expr {$x + $pnp_collector_li - 0.075}] [expr {$ey - 0.25}] \
            [expr {$x + $bridge_end}] [expr {$ey + 0.25}]

        switch $role {
            a {
                via1 $ex $ey
                set a_x [expr {$ex + $pnp_pitch / 2.0}]
                hwire metal2 $ey $ex $a_x
                via2 $a_x $ey
                lappend north_taps [list a $a_x $ey]
            }
            q {
                via12 $ex $ey
                dict lappend q2_columns $ex $ey
            }
            d {
                if {$r == 0} {
                    via12 $ex $ey
                    lappend vss_taps [list $ex $ey]
                }
            }
        }
    }
}

# 8x emitters: a metal3 strap up each column, joined by metal2 below the first row
set join_x1 $jog_x
dict for {ex column} $q2_columns {
    set ys [lsort -real [concat $column $join_y]]
    vwire metal3 $ex [lindex $ys 0] [lindex $ys end]
    via2 $ex $join_y
    if {$ex < $join_x1} {set join_x1 $ex}
}
hwire metal2 $join_y $join_x1 $jog_x 0.4

# RESISTORS
set longest 0
foreach piece $res_row {
    set length [dict get $res_length [lindex $piece 1]]
    if {$length > $longest} {set longest $length}
}
set res_top [expr {$res_bottom + $longest + 2.0}]

set spans {top {} bottom {}}
set dummies {}
set i 0
foreach piece $res_row {
    lassign $piece name kind top_net bottom_net
    set length [dict get $res_length $kind]
    set cx [expr {$res_x + $i * $res_pitch}]
    set cy [expr {$res_top - [res_contact_y $length]}]
    place_device $name sky130_fd_pr__res_xhigh_po_0p69 $cx $cy 0 l $length
    set ends [list top $res_top $top_net bottom [expr {$res_top - $length - 2.0}] $bottom_net]
    set ring [res_ring_y $length]

    if {$top_net eq "VSS" && $bottom_net eq "VSS"} {
        # dummy: both ends on the guard ring, and metal3 from the top VSS track to the strap
        foreach {side y net} $ends {
            set toward [expr {$side eq "top" ? 1 : -1}]
            rect locali [expr {$cx - 0.2}] [expr {min($y + $toward * 0.9, $cy + $toward * $ring)}] \
                [expr {$cx + 0.2}] [expr {max($y + $toward * 0.9, $cy + $toward * $ring)}]
            via12 $cx $y
        }
        lappend dummies $cx
    } else {
        foreach {side y net} $ends {
            switch $net {
                a - b - vbg {
                    via12 $cx $y
                    lappend north_taps [list $net $cx $y]
                }
                q2_emitter {
                    via1 $cx $y
                    set r0_bottom $y
                    set r0_x $cx
                }
                default {
                    via12 $cx $y
                    dict lappend spans $side [list $net $cx $y]
                }
            }
        }
    }

    # guard rings joined to the next one in local interconnect
    if {$i < [llength $res_row] - 1} {
        set bridge_y [expr {$res_top - 3.0}]
        rect locali [expr {$cx + $res_ring_x - 0.06}] [expr {$bridge_y - 0.15}] \
            [expr {$cx + $res_pitch - $res_ring_x + 0.06}] [expr {$bridge_y + 0.15}]
    }
    incr i
}

# series links and VSS ends on tracks above and below the row
set vss_track_y {}
set res_tracks_top $res_top
foreach side {top bottom} {
    set net_x [dict create]
    foreach end [dict get $spans $side] {
        dict lappend net_x [lindex $end 0] [lindex $end 1]
    }
    if {[dict exists $net_x VSS]} {
        dict lappend net_x VSS {*}$dummies
    }
    set intervals {}
    dict for {net xs} $net_x {
        set xs [lsort -real $xs]
        lappend intervals [list $net [lindex $xs 0] [lindex $xs end]]
    }
    set track_of [pack_tracks $intervals]
    set step [expr {$side eq "top" ? $track_pitch : -$track_pitch}]
    set first [expr {$side eq "top" ? $res_top + 2.3 : $res_bottom - 2.3}]
    foreach interval $intervals {
        lassign $interval net x1 x2
        set y [expr {$first + [dict get $track_of $net] * $step}]
        hwire metal2 $y [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] 0.4
        if {$y > $res_tracks_top} {set res_tracks_top $y}
        foreach end [dict get $spans $side] {
            lassign $end end_net x end_y
            if {$end_net ne $net} continue
            vwire metal3 $x $end_y $y
            via2 $x $y
        }
        if {$net eq "VSS"} {
            foreach x $dummies {via2 $x $y}
            set vss_track_y $y
        }
    }
}
if {$vss_track_y eq ""} {set vss_track_y $res_top}
foreach x $dummies {
    vwire metal3 $x $vss_track_y 0
}

# 8x emitters over to R0's bottom end
via2 $jog_x $join_y
vwire metal3 $jog_x $join_y $r0_bottom
via2 $jog_x $r0_bottom
hwire metal2 $r0_bottom $jog_x $r0_x

# NORTH TRACKS
# gate, a, b and vbg run to the west edge for the op-amp, and vbg also to the east edge
set cell_width [expr {$res_x + ([llength $res_row] - 1) * $res_pitch + 1.9}]
set north_y [expr {max($res_tracks_top, $mirror_top) + 1.5}]
set track_y [dict create]
set track_end [dict create vbg [expr {$cell_width - 0.2}]]
foreach net {gate a b vbg} {
    dict set track_y $net $north_y
    set north_y [expr {$north_y + $track_pitch}]
}
foreach tap $north_taps {
    lassign $tap net x y
    set y_track [dict get $track_y $net]
    vwire metal3 $x $y $y_track
    via2 $x $y_track
    if {![dict exists $track_end $net] || [dict get $track_end $net] < $x} {
        dict set track_end $net $x
    }
}
foreach net {gate a b vbg} {
    hwire metal2 [dict get $track_y $net] 0 [expr {[dict get $track_end $net] + 0.2}] 0.5
}

# STRAPS
set vdda_y [expr {$north_y + 0.5}]
rect metal3 0 $vdda_y $cell_width [expr {$vdda_y + $strap_width}]
rect metal3 0 0 $cell_width $strap_width
foreach tap $vdda_taps {
    lassign $tap x y width
    vwire metal3 $x $y $vdda_y $width
}
foreach tap $vss_taps {
    lassign $tap x y
    vwire metal3 $x $y 0
}

# PORTS
pin VDDA 1 metal3 0 $vdda_y $strap_width [expr {$vdda_y + $strap_width}]
pin VSS 2 metal3 0 0 $strap_width $strap_width
pin bg_en 3 metal2 0 [expr {$bg_en_y - 0.15}] 0.5 [expr {$bg_en_y + 0.15}]
set index 4
foreach net {gate a b vbg} {
    set y [dict get $track_y $net]
    pin $net $index metal2 0 [expr {$y - 0.25}] 0.5 [expr {$y + 0.25}]
    incr index
}
set y [dict get $track_y vbg]
pin vbg 7 metal2 [expr {$cell_width - 0.5}] [expr {$y - 0.25}] $cell_width [expr {$y + 0.25}]

# The kit's pnp cell is read from the PDK, which writeall would otherwise rewrite
cellname writeable sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 false
layout_end bgr_core build/layout
