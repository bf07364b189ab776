source [file join [file dirname [info script]] common.tcl]
layout_begin bgr_opamp

# UNIT SIZES AND COUNTS
set pair {w 8 l 4}                      ;# MN1_*, MN2_*
set pair_device sky130_fd_pr__nfet_01v8_lvt
set pair_units 4                        ;# a side
set pair_rows 2
set mirror {w 2 l 4}                    ;# MP1_*, MP2_* and MP3_*
set mirror_units 2                      ;# a side
set second_units 4
set bias {w 2 l 2}                      ;# MN3, MN4_* and MN5_*
set tail_units 20
set sink_units 20
set bias_rows 7
set switch {w 1 l 0.15}                 ;# MN7, MN8
set enable {w 0.42 l 0.5}               ;# MP5, MP6
set rz_length 20
set cc_side 27

# BGR_CORE'S WEST EDGE
# Heights from the core's south edge of the ports that face this cell; the two
# cells share their north edge
set core_height 53.65
set core_port_y {out 47.15 inn 48.15 inp 49.15 bg_en 36.64}

# GENERATOR OFFSETS
# Contacts and guard rings of the kit's MOSFET generator, from the device centre
proc sd_x {l} {expr {$l / 2.0 + 0.145}}
proc gate_y {kind w} {expr {$w / 2.0 + ($kind eq "p" ? 0.32 : 0.275)}}
proc ring_x {l} {expr {$l / 2.0 + 0.715}}
proc ring_y {kind w} {expr {$w / 2.0 + ($kind eq "p" ? 0.83 : 0.785)}}

# WIRES
set wire_width_h 0.28
set wire_width_v 0.28
set wire_ends 1

# Metal3 and metal4 pads are 0.5 um square, for the minimum area of a lone pad
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Guard-ring tap from local interconnect up to a strap on metal3
proc ring_tap {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via1 $x $y x
    via2 $x $y
}

# UNIT BLOCKS
# Units sit at the pitch where the guard rings of neighbours coincide. The rows
# are given south first, west first; D is a dummy, which is named XD and a number.
# Each unit is recorded with its centre, the rows as placed in placed_rows, and
# the rows' centre lines are returned.
set units [dict create]
set dummy 0

proc block {kind size x0 y0 rows {device ""}} {
    global units dummy placed_rows
    set placed_rows {}
    set w [dict get $size w]
    set l [dict get $size l]
    if {$device eq ""} {
        set device [expr {$kind eq "p" ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8"}]
    }
    set pitch_x [expr {2 * [ring_x $l]}]
    set pitch_y [expr {2 * [ring_y $kind $w]}]
    set centres {}
    set r 0
    foreach row $rows {
        set cy [expr {$y0 + [ring_y $kind $w] + $r * $pitch_y}]
        lappend centres $cy
        set k 0
        set placed {}
        foreach name $row {
            set cx [expr {$x0 + [ring_x $l] + $k * $pitch_x}]
            if {$name eq "D"} {
                set name XD[incr dummy]
                tie_dummy $kind $cx $cy $w $l
            }
            place_device $name $device $cx $cy 0 w $w l $l nf 1
            dict set units $name [list $cx $cy]
            lappend placed $name
            incr k
        }
        lappend placed_rows $placed
        incr r
    }
    return $centres
}

# A dummy has its source, drain and gate joined to its guard ring in local interconnect
proc tie_dummy {kind x y w l} {
    set sd [sd_x $l]
    set ring [ring_x $l]
    set top [expr {$w / 2.0 + ($kind eq "p" ? 0.235 : 0.19)}]
    rect locali [expr {$x - $ring - 0.085}] [expr {$y - 0.2}] [expr {$x - $sd + 0.085}] [expr {$y + 0.2}]
    rect locali [expr {$x + $sd - 0.085}] [expr {$y - 0.2}] [expr {$x + $ring + 0.085}] [expr {$y + 0.2}]
    rect locali [expr {$x - 0.2}] [expr {$y + $top}] [expr {$x + 0.2}] [expr {$y + [ring_y $kind $w] + 0.085}]
}

# West contact (source) of a unit joined to the ring beside it
proc source_to_ring {x y l} {
    rect locali [expr {$x - [ring_x $l] - 0.085}] [expr {$y - 0.2}] [expr {$x - [sd_x $l] + 0.085}] [expr {$y + 0.2}]
}

proc unit_x {name} {global units; lindex [dict get $units $name] 0}

# Common-centroid rows of two devices A and B, units a side over rows
proc centroid_rows {units_a_side rows} {
    set per_row [expr {2 * $units_a_side / $rows}]
    set pattern {}
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set k 0} {$k < $per_row} {incr k} {
            set first [expr {($k % 4 == 0 || $k % 4 == 3) == ($r % 2 == 0)}]
            lappend row [expr {$first ? "A" : "B"}]
        }
        lappend pattern $row
    }
    # the two centroids must coincide in both directions
    foreach role {A B} {
        set sx 0; set sy 0; set n 0
        for {set r 0} {$r < $rows} {incr r} {
            for {set k 0} {$k < $per_row} {incr k} {
                if {[lindex $pattern $r $k] eq $role} {incr n; incr sx $k; incr sy $r}
            }
        }
        set centre($role) [list [expr {double($sx) / $n}] [expr {double($sy) / $n}] $n]
    }
    if {$centre(A) ne $centre(B)} {error "no common centroid for $units_a_side units a side in $rows rows"}
    return $pattern
}

# Names for a pattern: A and B take their own unit names in turn, D ends each row
proc name_rows {pattern a_prefix b_prefix} {
    set count(A) 0
    set count(B) 0
    set rows {}
    foreach row $pattern {
        set names D
        foreach role $row {
            set prefix [expr {$role eq "A" ? $a_prefix : $b_prefix}]
            lappend names ${prefix}_[incr count($role)]
        }
        lappend names D
        lappend rows $names
    }
    return $rows
}

# FLOORPLAN
# West to east: the MIM pair, the 100 nA units with the enable switches above
# them, a channel on metal1, the input pair under the PMOS rows, and a channel
# on metal3 with the ports. Straps run along the south (VSS) and north (VDDA)
# edges. The kit's capm.10 forbids a MIM edge across diffusion, tap, poly, li1,
# metal1 or a well, which neither DRC deck checks, so no device sits under the
# MIMs and only metal2 passes beneath them.
set strap_width 2.0
set plate_gap 1.2                       ;# bottom plate to unrelated metal3 (capm.2b, capm.11)
set plates_x 0.3
set ring_bottom 1.0                     ;# south ring line of the 100 nA units and the pair
set channel_pitch 0.7

# MIM UNIT OUTLINE
# Drawn once at the origin to read where its plates sit; the units are turned
# by 270 degrees so that the bottom-plate contact lies along their north edge
place_device probe sky130_fd_pr__cap_mim_m3_1 0 0 0 w $cc_side l $cc_side ccov 20
lassign [device_box probe 0 0 0 metal3 {-20 -20 20 20}] px1 py1 px2 py2
lassign [device_box probe 0 0 0 mimcap {-20 -20 20 20}] mx1 my1 mx2 my2
lassign [device_box probe 0 0 0 mimcapcontact {-20 -20 20 20}] tx1 ty1 tx2 ty2
select cell probe
delete
proc turn {x1 y1 x2 y2} {list [expr {-$y2}] $x1 [expr {-$y1}] $x2}
lassign [turn $px1 $py1 $px2 $py2] px1 py1 px2 py2
lassign [turn $mx1 $my1 $mx2 $my2] mx1 my1 mx2 my2
lassign [turn $tx1 $ty1 $tx2 $ty2] tx1 ty1 tx2 ty2

set plate_y1 [expr {$strap_width + $plate_gap}]
set cc_y [expr {$plate_y1 - $py1}]
set height [expr {$cc_y + $py2 + $plate_gap + $strap_width}]
set vdda_y [expr {$height - $strap_width}]
set port_shift [expr {$core_height - $height}]

# MIM UNITS
# Plates 1.2 apart with the gap filled, so the two plates are one bottom plate
set plate_width [expr {$px2 - $px1}]
set cc_x1 [expr {$plates_x - $px1}]
set cc_x2 [expr {$cc_x1 + $plate_width + $plate_gap}]
place_device CC1 sky130_fd_pr__cap_mim_m3_1 $cc_x1 $cc_y 270 w $cc_side l $cc_side ccov 20
place_device CC2 sky130_fd_pr__cap_mim_m3_1 $cc_x2 $cc_y 270 w $cc_side l $cc_side ccov 20
set plate_east [expr {$cc_x2 + $px2}]
set mim_east [expr {$cc_x2 + $mx2}]
set mim_north [expr {$cc_y + $my2}]
rect metal3 [expr {$cc_x1 + $px2}] [expr {$cc_y + $py1}] [expr {$cc_x2 + $px1}] [expr {$cc_y + $py2}]

set bias_x [expr {$plate_east + 1.8}]    ;# west ring line of the 100 nA units

# 100 NA UNITS
# MN3 at the centre; the other places are taken in point-symmetric pairs, the
# pairs nearest the centre first, shared between tail and sink in proportion
set actives [expr {1 + $tail_units + $sink_units}]
set columns [expr {int(ceil(double($actives) / $bias_rows))}]
if {$columns % 2 == 0} {incr columns}
if {$bias_rows % 2 == 0} {error "bias_rows must be odd to put MN3 in the middle"}
if {($tail_units + $sink_units) % 2} {error "tail and sink units must add up to an even count"}
set centre_r [expr {$bias_rows / 2}]
set centre_c [expr {$columns / 2}]
set bias_w [dict get $bias w]
set bias_l [dict get $bias l]
set bias_pitch_x [expr {2 * [ring_x $bias_l]}]
set bias_pitch_y [expr {2 * [ring_y n $bias_w]}]
set places {}
for {set r 0} {$r < $bias_rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set index [expr {$r * $columns + $c}]
        if {$index >= ($bias_rows * $columns) / 2} continue
        set distance [expr {hypot(($c - $centre_c) * $bias_pitch_x, ($r - $centre_r) * $bias_pitch_y)}]
        lappend places [list $r $c $distance]
    }
}
set places [lsort -real -index 2 $places]
set pairs [lsort -integer -index 0 [lmap p [lrange $places 0 [expr {($tail_units + $sink_units) / 2 - 1}]] {
    list [expr {[lindex $p 0] * $columns + [lindex $p 1]}] [lindex $p 0] [lindex $p 1]
}]]
set grid [lrepeat $bias_rows [lrepeat $columns D]]
lset grid $centre_r $centre_c MN3
set count(tail) 0
set count(sink) 0
set tail_pairs [expr {$tail_units / 2.0}]
set sink_pairs [expr {$sink_units / 2.0}]
foreach pair_place $pairs {
    lassign $pair_place index r c
    if {$count(tail) / $tail_pairs <= $count(sink) / $sink_pairs} {
        set role tail
        set prefix MN4
    } else {
        set role sink
        set prefix MN5
    }
    incr count($role)
    lset grid $r $c ${prefix}_[expr {2 * $count($role) - 1}]
    lset grid [expr {$bias_rows - 1 - $r}] [expr {$columns - 1 - $c}] ${prefix}_[expr {2 * $count($role)}]
}
set bias_rows_named [lmap row $grid {concat D $row D}]
set bias_centres [block n $bias $bias_x $ring_bottom $bias_rows_named]
set bias_top [expr {$ring_bottom + $bias_rows * $bias_pitch_y}]
set bias_east [expr {$bias_x + ($columns + 2) * $bias_pitch_x}]

# 100 NA UNIT WIRING
# Sources go to the ring, which is VSS. Each row carries tail_switch, sink_switch
# and, over the top gate contacts, ibias. The rows are joined on metal1 along ring
# lines, which run clear of every contact.
set sd [sd_x $bias_l]
set bias_gate [gate_y n $bias_w]
set tail_line [expr {$bias_x + ($columns - 1) * $bias_pitch_x}]
set sink_line [expr {$tail_line + $bias_pitch_x}]
set ibias_x [expr {$bias_x - 0.9}]
for {set r 0} {$r < $bias_rows} {incr r} {
    set cy [lindex $bias_centres $r]
    set xs(tail) [list $tail_line]
    set xs(sink) [list $sink_line]
    set xs(ibias) [list $ibias_x]
    foreach name [lindex $bias_rows_named $r] {
        if {![string match MN* $name]} continue
        set cx [unit_x $name]
        source_to_ring $cx $cy $bias_l
        via1 $cx [expr {$cy + $bias_gate}] x
        lappend xs(ibias) $cx
        switch -glob $name {
            MN3 {rect metal1 [expr {$cx + 0.7}] [expr {$cy + 0.8}] [expr {$cx + $sd + 0.115}] [expr {$cy + $bias_gate + 0.115}]}
            MN4_* {via1 [expr {$cx + $sd}] [expr {$cy - 0.45}]; lappend xs(tail) [expr {$cx + $sd}]}
            MN5_* {via1 [expr {$cx + $sd}] [expr {$cy + 0.45}]; lappend xs(sink) [expr {$cx + $sd}]}
        }
    }
    foreach {net dy} [list tail -0.45 sink 0.45 ibias $bias_gate] {
        set sorted [lsort -real $xs($net)]
        hwire metal2 [expr {$cy + $dy}] [lindex $sorted 0] [lindex $sorted end]
    }
    via1 $tail_line [expr {$cy - 0.45}]
    via1 $sink_line [expr {$cy + 0.45}]
    via1 $ibias_x [expr {$cy + $bias_gate}]
}
set first_cy [lindex $bias_centres 0]
set last_cy [lindex $bias_centres end]
vwire metal1 $ibias_x [expr {$first_cy + $bias_gate}] [expr {$last_cy + $bias_gate}] 0.23
set ibias_y [expr {[lindex $bias_centres $centre_r] + $bias_gate}]
hwire metal2 $ibias_y 0.14 $ibias_x

# VSS taps along the south ring
for {set k 1} {$k <= $columns} {incr k 2} {
    ring_tap [expr {$bias_x + ($k + 0.5) * $bias_pitch_x}] $ring_bottom
}

# ENABLE SWITCHES
# These have a gate contact on one side only, which shifts the device within its
# cell, so their contacts are read from a probe (probe_mos) rather than from the
# offsets above

# MN7 and MN8 stand just north of the units' ring, each with its source over the
# ring line that carries its current up and its gate contact on top. MP6 and MP5
# follow in the same band with their gate contacts below, on the same bg_en line.
set sw [probe_mos n $switch botc 0]
lassign [dict get $sw source] sx sy
lassign [dict get $sw drain] dx dy
lassign [dict get $sw gate] gx gy
set sw_y [expr {$bias_top + 1.0 - [lindex [dict get $sw south] 1]}]
set sw_gate [expr {$sw_y + $gy}]
foreach {name ring_line dy_track} [list MN7 $tail_line -0.45 MN8 $sink_line 0.45] {
    set x [expr {$ring_line - $sx}]
    place_device $name sky130_fd_pr__nfet_01v8 $x $sw_y 0 {*}$switch nf 1 botc 0
    rect locali [expr {$x - 0.3}] [expr {$bias_top - 0.085}] [expr {$x + 0.3}] [expr {$bias_top + 1.085}]
    vwire metal1 $ring_line [expr {$first_cy + $dy_track}] [expr {$sw_y + $sy}] 0.23
    via1 [expr {$x + $gx}] $sw_gate x
    set drain($name) [expr {$x + $dx}]
}
set sw_east [expr {$sink_line - $sx + [ring_x [dict get $switch l]] + 0.265}]
set tail_y [expr {$sw_y + $dy + 0.25}]
via1 $drain(MN7) $tail_y
set out_y [expr {$sw_y + $dy - 0.25}]
via1 $drain(MN8) $out_y
via2 $drain(MN8) $out_y

set en [probe_mos p $enable topc 0]
lassign [dict get $en source] sx sy
lassign [dict get $en drain] dx dy
lassign [dict get $en gate] gx gy
set en_half [expr {[ring_x [dict get $enable l]] + 0.265}]
set en_y [expr {$sw_gate - $gy}]
set en_sd_y [expr {$en_y + $sy}]
set x [expr {$sw_east + 0.8 + $en_half}]
foreach name {MP6 MP5} {
    place_device $name sky130_fd_pr__pfet_01v8 $x $en_y 0 {*}$enable nf 1 topc 0
    rect locali [expr {$x - [ring_x [dict get $enable l]] - 0.085}] [expr {$en_sd_y - 0.2}] [expr {$x + $sx + 0.085}] [expr {$en_sd_y + 0.2}]
    via1 [expr {$x + $gx}] $sw_gate x
    via1 [expr {$x + $sx}] $en_sd_y
    via2 [expr {$x + $sx}] $en_sd_y
    vwire metal3 [expr {$x + $sx}] $en_sd_y $vdda_y 0.33
    via1 [expr {$x + $dx}] $en_sd_y
    set drain($name) [expr {$x + $dx}]
    set en_x($name) $x
    set x [expr {$x + 2 * $en_half}]
}
set en_east [expr {$x - $en_half}]
rect nwell [expr {$en_x(MP6) - $en_half}] [expr {$en_y - $en_half}] $en_east [expr {$en_y + $en_half}]
hwire metal2 $sw_gate [expr {$tail_line - $sx + $gx}] [expr {$en_x(MP5) + $gx}]

# CHANNEL LINES
set channel_enable [expr {max($bias_east + 0.265, $en_east) + 0.8}]
set channel_tail [expr {$channel_enable + $channel_pitch}]
set channel_first [expr {$channel_tail + $channel_pitch}]
set east_x [expr {$channel_first + 1.2}]     ;# west ring line of the pair and the PMOS rows
hwire metal2 $tail_y $drain(MN7) $channel_tail
via1 $channel_tail $tail_y
hwire metal2 $sw_gate [expr {$en_x(MP5) + $gx}] $channel_enable
hwire metal2 $en_sd_y $drain(MP5) $channel_first

# INPUT PAIR
# ABBA over BAAB with a dummy at each end; A is MN1 (inn, mirror), B is MN2 (inp, first)
set pair_w [dict get $pair w]
set pair_l [dict get $pair l]
set pair_rows_named [name_rows [centroid_rows $pair_units $pair_rows] MN1 MN2]
set pair_centres [block n $pair $east_x $ring_bottom [lreverse $pair_rows_named] $pair_device]
set pair_pitch_x [expr {2 * [ring_x $pair_l]}]
set east_ring [expr {$east_x + [llength [lindex $pair_rows_named 0]] * $pair_pitch_x}]
set pair_top [expr {$ring_bottom + $pair_rows * 2 * [ring_y n $pair_w]}]
set pair_sd [sd_x $pair_l]
set pair_gate [gate_y n $pair_w]
set pair_track [expr {0.1875 * $pair_w}]     ;# drain tracks from the row's centre line
set enable_y [expr {$pair_top + 1.16}]       ;# bg_en between the pair and the resistor

# Rows are south first. inn takes the gate contacts on the outer edges of the
# block and inp the two inner ones, so both rows see the same neighbours. The
# source and the two drain tracks run over the units.
set span [dict create]
proc track {net y x} {
    global span
    dict lappend span "$net $y" $x
}
for {set r 0} {$r < $pair_rows} {incr r} {
    set cy [lindex $pair_centres $r]
    set south [expr {$r % 2 == 0}]
    set drain_dy [expr {$south ? $pair_track : -$pair_track}]
    foreach name [lindex [lreverse $pair_rows_named] $r] {
        if {![string match MN* $name]} continue
        set cx [unit_x $name]
        set side [expr {[string match MN1_* $name] ? "A" : "B"}]
        via1 [expr {$cx - $pair_sd}] $cy
        track tail $cy [expr {$cx - $pair_sd}]
        if {$side eq "A"} {
            set y [expr {$cy - $drain_dy}]
            via1 [expr {$cx + $pair_sd}] $y
            track mirror $y [expr {$cx + $pair_sd}]
            set y [expr {$south ? $cy - $pair_gate : $cy + $pair_gate}]
            via1 $cx $y x
            track inn $y $cx
        } else {
            set y [expr {$cy + $drain_dy}]
            via1 [expr {$cx + $pair_sd}] $y
            track first $y [expr {$cx + $pair_sd}]
            set y [expr {$south ? $cy + $pair_gate : $cy - $pair_gate}]
            via1 $cx $y x
            track inp $y $cx
        }
    }
}

# VSS taps along the pair's south ring
for {set k 0} {$k < [llength [lindex $pair_rows_named 0]]} {incr k} {
    ring_tap [expr {$east_x + ($k + 0.5) * $pair_pitch_x}] $ring_bottom
}

# PMOS ROWS
# South row: the mirror, ABBA with a dummy at each end (A is MP1, B is MP2).
# North row: the second stage. The north ring lies under the VDDA strap.
set mirror_w [dict get $mirror w]
set mirror_l [dict get $mirror l]
set mirror_rows_named [name_rows [centroid_rows $mirror_units 1] MP1 MP2]
set second_row D
for {set i 1} {$i <= $second_units} {incr i} {lappend second_row MP3_$i}
lappend second_row D
set p_rows [list {*}$mirror_rows_named $second_row]
set p_bottom [expr {$height - 0.4 - [llength $p_rows] * 2 * [ring_y p $mirror_w]}]
set p_centres [block p $mirror $east_x $p_bottom $p_rows]
set p_rows $placed_rows
set p_sd [sd_x $mirror_l]
set p_gate [gate_y p $mirror_w]
set p_top [expr {$p_bottom + [llength $p_rows] * 2 * [ring_y p $mirror_w]}]
set p_pitch_x [expr {2 * [ring_x $mirror_l]}]
set p_track [expr {0.275 * $mirror_w}]       ;# tracks from the row's centre line

set mirror_cy [lindex $p_centres 0]
set second_cy [lindex $p_centres end]
set vdda_track [expr {$mirror_cy + $p_track}]
foreach name [lindex $p_rows 0] {
    set cx [unit_x $name]
    if {[string match XD* $name]} {
        via2 $cx $vdda_track
        vwire metal3 $cx $vdda_track $vdda_y 0.33
        continue
    }
    via1 [expr {$cx - $p_sd}] $vdda_track
    if {[string match MP1_* $name]} {
        via1 [expr {$cx + $p_sd}] $mirror_cy
        track mirror $mirror_cy [expr {$cx + $p_sd}]
    } else {
        via1 [expr {$cx + $p_sd}] [expr {$mirror_cy - $p_track}]
        track first [expr {$mirror_cy - $p_track}] [expr {$cx + $p_sd}]
    }
    via1 $cx [expr {$mirror_cy + $p_gate}] x
    track mirror [expr {$mirror_cy + $p_gate}] $cx
}
set first_x [unit_x [lindex $p_rows 0 0]]
set last_x [unit_x [lindex $p_rows 0 end]]
hwire metal2 $vdda_track $first_x $last_x

# The second stage's sources go straight up into the strap
set p_out_y [expr {$second_cy - $p_track}]
foreach name [lindex $p_rows end] {
    if {[string match XD* $name]} continue
    set cx [unit_x $name]
    via12 [expr {$cx - $p_sd}] [expr {$vdda_y + 0.34}]
    via1 [expr {$cx + $p_sd}] $p_out_y
    track out $p_out_y [expr {$cx + $p_sd}]
    via1 $cx [expr {$second_cy - $p_gate}] x
    track first [expr {$second_cy - $p_gate}] $cx
}

# VDDA taps along the north ring
for {set k 0} {$k < [llength $second_row]} {incr k} {
    ring_tap [expr {$east_x + ($k + 0.5) * $p_pitch_x}] $p_top
}

# CHANNEL EAST OF THE ROWS
set p_east [expr {$east_x + max([llength [lindex $p_rows 0]], [llength [lindex $p_rows end]]) * $p_pitch_x}]
set line(mirror) [expr {max($east_ring, $p_east) + 1.0}]
set line(inp) [expr {$line(mirror) + $channel_pitch}]
set line(inn) [expr {$line(inp) + $channel_pitch}]
set line(out) [expr {$line(inn) + $channel_pitch}]
set line(bg_en) [expr {$line(out) + $channel_pitch}]
set width [expr {$line(bg_en) + 0.6}]
set line(tail) $channel_tail
set line(first) $channel_first

# COMPENSATION RESISTOR
# Between the pair and the PMOS rows, first at its west end, zero at its east end
set rz_y [expr {($pair_top + $p_bottom) / 2.0 + 0.6}]
place_device probe sky130_fd_pr__res_xhigh_po_0p69 0 0 0 l $rz_length
lassign [device_box probe 0 0 0 metal1 {-1 0 1 100}] cx1 cy1 cx2 cy2
lassign [device_box probe 0 0 0 locali {-2 -100 2 100}] rx1 ry1 rx2 ry2
select cell probe
delete
set rz_contact [expr {($cy1 + $cy2) / 2.0}]
set rz_x [expr {$east_x + $ry2 + 0.6}]
place_device RZ sky130_fd_pr__res_xhigh_po_0p69 $rz_x $rz_y 90 l $rz_length
set rz_first [expr {$rz_x - $rz_contact}]
set rz_zero [expr {$rz_x + $rz_contact}]
via1 $rz_first $rz_y x
hwire metal2 $rz_y $rz_first $channel_first
via1 $channel_first $rz_y
rect locali [expr {$rz_x - 0.3}] $pair_top [expr {$rz_x + 0.3}] [expr {$rz_y - $rx2 + 0.085}]

# zero up to metal4 and across to the top-plate contacts
via12 $rz_zero $rz_y x
via3 $rz_zero $rz_y
set zero_y [expr {$cc_y + ($ty1 + $ty2) / 2.0}]
hwire metal4 $zero_y [expr {$cc_x1 + $tx1 + 0.4}] $rz_zero 0.8
vwire metal4 $rz_zero $zero_y $rz_y 0.8

# OUT
# The second stage's drains run west to the plate's north margin and east to the
# port, and MN8 and MP6 join them on the way
set out_join [expr {$mim_east - 1.0}]
set out_via_y [expr {$mim_north + 0.8}]
track out $p_out_y $out_join
vwire metal2 $out_join $out_via_y $p_out_y
via2 $out_join $out_via_y
vwire metal3 $drain(MN8) $out_y $p_out_y 0.33
via2 $drain(MN8) $p_out_y
vwire metal2 $drain(MP6) $en_sd_y $p_out_y

# TRACKS
# Each track runs from its first contact to its channel line
dict for {key spots} $span {
    lassign $key net y
    set spots [lsort -real [concat $spots $line($net)]]
    hwire metal2 $y [lindex $spots 0] [lindex $spots end]
    if {$net in {tail first}} {
        via1 $line($net) $y
    } elseif {$y < $strap_width + 0.5} {
        lappend risers($net) $y
    } else {
        via2 $line($net) $y
        lappend ends($net) $y
    }
}

# CHANNELS
vwire metal1 $channel_tail [lindex $pair_centres 0] [expr {max([lindex $pair_centres end], $tail_y)}] 0.23
set first_ys {}
dict for {key spots} $span {
    lassign $key net y
    if {$net eq "first"} {lappend first_ys $y}
}
lappend first_ys $en_sd_y $rz_y
vwire metal1 $channel_first [tcl::mathfunc::min {*}$first_ys] [tcl::mathfunc::max {*}$first_ys] 0.23

# Two vias of one net closer than their pads allow are merged
set first_ys [lsort -real $first_ys]
foreach y1 [lrange $first_ys 0 end-1] y2 [lrange $first_ys 1 end] {
    if {$y2 - $y1 < 0.6} {
        vwire metal1 $channel_first $y1 $y2 0.26
        vwire metal2 $channel_first $y1 $y2 0.26
    }
}
via1 $channel_first $en_sd_y
via1 $channel_enable $sw_gate
via1 $channel_enable $enable_y
vwire metal1 $channel_enable $sw_gate $enable_y 0.23

# A track under the VSS strap rises on metal2 before it meets its channel line
set riser_y [expr {$strap_width + 0.6}]
foreach net [array names risers] {
    vwire metal2 $line($net) [tcl::mathfunc::min {*}$risers($net)] $riser_y
    via2 $line($net) $riser_y
    lappend ends($net) $riser_y
}

# PORTS
set port_y [dict create]
dict for {net y} $core_port_y {dict set port_y $net [expr {$y - $port_shift}]}
foreach {net index} {inp 5 inn 6 out 7} {
    set y [dict get $port_y $net]
    lappend ends($net) $y
    set ys [lsort -real $ends($net)]
    vwire metal3 $line($net) [lindex $ys 0] [lindex $ys end] 0.3
    via2 $line($net) $y
    hwire metal2 $y $line($net) [expr {$width - 0.25}] 0.5
    pin $net $index metal2 [expr {$width - 0.5}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]
}
vwire metal3 $line(mirror) [tcl::mathfunc::min {*}$ends(mirror)] [tcl::mathfunc::max {*}$ends(mirror)] 0.3

set y [dict get $port_y bg_en]
via2 $line(bg_en) $y
via2 $line(bg_en) $enable_y
vwire metal3 $line(bg_en) $y $enable_y 0.3
hwire metal2 $enable_y $channel_enable $line(bg_en)
hwire metal2 $y $line(bg_en) [expr {$width - 0.25}] 0.5
pin bg_en 3 metal2 [expr {$width - 0.5}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]

pin ibias 4 metal2 0 [expr {$ibias_y - 0.14}] 0.6 [expr {$ibias_y + 0.14}]

# STRAPS
pin VDDA 1 metal3 0 $vdda_y $width $height
pin VSS 2 metal3 0 0 $width $strap_width

layout_end bgr_opamp build/layout
