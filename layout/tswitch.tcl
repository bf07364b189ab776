source [file join [file dirname [info script]] common.tcl]
layout_begin tswitch

set pitch 2.6
set n_bottom 0.3
set p_top 12.0
set track_bottom 3.4
set track_pitch 0.6
set geometry {}
set ends {}

# Every PMOS has its gate contact on top and every NMOS below, so the channel
# between the rows carries only the drain straps and the routing tracks. A source
# on a supply is tied to the left side of its guard ring, whose vias cover only
# half of that side, because full cover meets the vias on the ring's supply side
# at the corner closer than mcon.2 allows.
proc mos {name kind column width length {tie_left 0}} {
    global pitch n_bottom p_top geometry
    set x [expr {($column + 0.5) * $pitch}]
    dict set geometry $name kind $kind
    if {$kind eq "p"} {
        set device sky130_fd_pr__pfet_01v8
        set contacts {topc 1 botc 0 viagt 100 viagb 0}
    } else {
        set device sky130_fd_pr__nfet_01v8
        set contacts {topc 0 botc 1 viagt 0 viagb 100}
    }
    place_device $name $device $x 0 0 w $width l $length nf 1 {*}$contacts viagl [expr {$tie_left * 50}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set half [expr {($y2 - $y1) / 2}]
    if {$kind eq "p"} {
        set y [expr {$p_top - $half}]
        set ring_part [list -1.5 [expr {$half - 0.45}] 1.5 $half]
    } else {
        set y [expr {$n_bottom + $half}]
        set ring_part [list -1.5 [expr {-$half}] 1.5 [expr {0.45 - $half}]]
    }
    move_device $name $x $y
    dict set geometry $name x $x
    dict set geometry $name outline [list [expr {$x - ($x2 - $x1) / 2}] [expr {$y - $half}] [expr {$x + ($x2 - $x1) / 2}] [expr {$y + $half}]]
    dict set geometry $name left [device_box $name $x $y 0 ndiffc,pdiffc {-0.6 -3 0 3}]
    dict set geometry $name right [device_box $name $x $y 0 ndiffc,pdiffc {0 -3 0.6 3}]
    dict set geometry $name gate [device_box $name $x $y 0 polycont {-0.6 -3 0.6 3}]
    dict set geometry $name ring [device_box $name $x $y 0 metal1 $ring_part]
    if {$tie_left} {
        set ring_left [device_box $name $x $y 0 metal1 {-1.2 -0.3 -0.6 0.3}]
        set contact [dict get $geometry $name left]
        rect metal1 [lindex $ring_left 0] [lindex $contact 1] [lindex $contact 2] [lindex $contact 3]
    }
}

proc part {name key} {
    global geometry
    return [dict get $geometry $name $key]
}

proc center {name key} {
    lassign [part $name $key] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# Drain strap from a PMOS contact down to the NMOS contact below it
proc strap {pmos nmos side} {
    lassign [part $pmos $side] px1 py1 px2 py2
    lassign [part $nmos $side] nx1 ny1 nx2 ny2
    set x1 [expr {min($px1, $nx1)}]
    set x2 [expr {max($px2, $nx2)}]
    rect metal1 $x1 $ny1 $x2 $py2
    return [expr {($x1 + $x2) / 2}]
}

proc track {row x1 x2} {
    global track_bottom track_pitch
    set y [expr {$track_bottom + $row * $track_pitch}]
    rect metal2 [expr {min($x1, $x2) - 0.14}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.14}] [expr {$y + 0.13}]
    return $y
}

proc track_y {row} {
    global track_bottom track_pitch
    return [expr {$track_bottom + $row * $track_pitch}]
}

proc m3_line {x y1 y2} {
    rect metal3 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

# Gate contact up to metal3, moved sideways by shift on metal2
proc gate_up {name {shift 0}} {
    lassign [center $name gate] x y
    via1 $x $y x
    if {$shift != 0} {
        rect metal2 [expr {min($x, $x + $shift) - 0.14}] [expr {$y - 0.14}] [expr {max($x, $x + $shift) + 0.14}] [expr {$y + 0.14}]
    }
    via2 [expr {$x + $shift}] $y
    return [list [expr {$x + $shift}] $y]
}

# TRACKS
# Rows from the bottom: gate lines of the NMOS switches, mid, the drivers'
# local nets with vbg and vref, gate lines of the PMOS switches, then filt.
set row_fast_gate 0
set row_out_gate 1
set row_tie_gate 2
set row_in_gate 3
set row_mid 4
set row_local 5
set row_in_gate_n 6
set row_tie_gate_n 7
set row_out_gate_n 8
set row_fast_gate_n 9
set row_filt 10

# DEVICES
# Columns: S1f, S1, S3 and S2 drivers (input inverter, NMOS gate driver, PMOS
# gate pass gate), then the switches S1, S1f, S3 and S2, so that S2 and HOLD sit
# at the right-hand edge with no phase line beyond them.
set drivers {
    fast {MD19 MD20 MD21 MD22 MD24 MD23}
    out {MD1 MD2 MD3 MD4 MD6 MD5}
    tie {MD13 MD14 MD15 MD16 MD18 MD17}
    in  {MD7 MD8 MD9 MD10 MD12 MD11}
}
set column 0
foreach {phase names} $drivers {
    lassign $names inv_p inv_n drv_p drv_n pass_p pass_n
    mos $inv_p p $column 0.84 0.25 1
    mos $inv_n n $column 0.42 0.15 1
    mos $drv_p p [expr {$column + 1}] 0.84 0.25 1
    mos $drv_n n [expr {$column + 1}] 0.42 0.15 1
    mos $pass_p p [expr {$column + 2}] 0.42 0.25
    mos $pass_n n [expr {$column + 2}] 0.42 0.15
    incr column 3
}
mos MS1P p 12 0.42 0.15
mos MS1N n 12 0.42 0.15
mos MS1FP p 13 0.84 0.15
mos MS1FN n 13 0.84 0.15
mos MS3P p 14 0.42 0.15
mos MS3N n 14 0.42 0.15
mos MS2P p 15 0.42 0.15
mos MS2N n 15 0.42 0.15

set left_edge 0
set right_edge [expr {16 * $pitch + 0.8}]
set rail_top [expr {$p_top + 0.2}]

# WELLS AND RAILS
set p_bottom $p_top
set vdda_bottom $p_top
set vss_top 0
foreach name [dict keys $geometry] {
    if {[part $name kind] eq "p"} {
        set p_bottom [expr {min($p_bottom, [lindex [part $name outline] 1])}]
        set vdda_bottom [expr {min($vdda_bottom, [lindex [part $name ring] 1])}]
    } else {
        set vss_top [expr {max($vss_top, [lindex [part $name ring] 3])}]
    }
}
rect nwell [expr {$left_edge + 0.1}] $p_bottom [expr {$right_edge - 0.1}] $p_top
pin VDDA 1 metal1 $left_edge $vdda_bottom $right_edge $rail_top
pin VSS 2 metal1 $left_edge 0 $right_edge $vss_top
set vdda_y [expr {($vdda_bottom + $rail_top) / 2}]
set vss_y [expr {$vss_top / 2}]

# DRIVERS
set local_y [track_y $row_local]
foreach {phase names} $drivers {
    lassign $names inv_p inv_n drv_p drv_n pass_p pass_n

    # input inverter; its gate leaves at the lower edge as the phase pin
    lassign [gate_up $inv_p] x top
    gate_up $inv_n
    m3_line $x 0 $top
    set inv_out [strap $inv_p $inv_n right]
    via1 $inv_out $local_y

    # NMOS gate driver
    lassign [gate_up $drv_p] drv_x top
    lassign [gate_up $drv_n] drv_x bottom
    m3_line $drv_x $bottom $top
    via2 $drv_x $local_y
    set drv_out [strap $drv_p $drv_n right]
    dict set ends ${phase}_gate $drv_out

    # always-on pass gate for the PMOS gate: gate of its PMOS on VSS, of its NMOS on VDDA
    set pass_in [strap $pass_p $pass_n left]
    via1 $pass_in $local_y
    track $row_local $inv_out $pass_in
    set pass_out [strap $pass_p $pass_n right]
    dict set ends ${phase}_gate_n $pass_out
    lassign [gate_up $pass_p -0.5] x y
    m3_line $x $vss_y $y
    via12 $x $vss_y
    dict set ends ${phase}_vss [list $x $y]
    lassign [gate_up $pass_n 0.5] x y
    m3_line $x $y $vdda_y
    via12 $x $vdda_y

    set phase_x($phase) [dict get $geometry $inv_p x]
}

# SWITCHES
# S1 runs from filt to mid, S1f from vbg to mid, S3 from mid to vref and S2 from
# mid to hold. S2's gate lines are moved left of its mid contact, away from HOLD.
foreach {phase pmos nmos shift} {fast MS1FP MS1FN 0 out MS1P MS1N 0 tie MS3P MS3N 0 in MS2P MS2N -0.6} {
    set row_p [set row_${phase}_gate_n]
    set row_n [set row_${phase}_gate]
    lassign [gate_up $pmos $shift] x top
    set y [track $row_p [dict get $ends ${phase}_gate_n] $x]
    m3_line $x $y $top
    via2 $x $y
    via1 [dict get $ends ${phase}_gate_n] $y
    lassign [gate_up $nmos $shift] x bottom
    set y [track $row_n [dict get $ends ${phase}_gate] $x]
    m3_line $x $bottom $y
    via2 $x $y
    via1 [dict get $ends ${phase}_gate] $y
    set switch_left($phase) [strap $pmos $nmos left]
    set switch_right($phase) [strap $pmos $nmos right]
}

# RISERS
# Each net that leaves through the upper edge climbs at a column boundary:
# filt left of S1, vbg between S1 and S1f, mid right of S1f and vref left of S2
set mid_y [track_y $row_mid]
set filt_x [expr {[dict get $geometry MS1P x] - $pitch / 2}]
set vbg_x [expr {$filt_x + $pitch}]
set mid_x [expr {$vbg_x + $pitch}]
set vref_x [expr {$mid_x + $pitch}]

# FILTER RESISTOR
# RF1 to RF7 lie on their sides above the VDDA rail, RF1 on top. The chain turns
# at alternate ends, so vbg enters RF1 from the west and filt leaves RF7 at the
# east, straight above its riser. A VSS strip on the lowest guard ring stands
# between the resistor and the drivers, and no phase or gate line runs above the rail.
set res_length 20
set res_pitch 2.3
set res_end [expr {$res_length / 2.0 + 1.0}]   ;# end contact from the unit's centre
set res_ring 0.91                              ;# guard ring's long sides from the unit's axis
set res_ring_end [expr {$res_length / 2.0 + 2.73}]
set res_units 7
set res_x [expr {$filt_x - $res_end}]
set res_bottom [expr {$rail_top + 1.0 + $res_ring + 0.085}]
for {set i 1} {$i <= $res_units} {incr i} {
    set res_y($i) [expr {$res_bottom + ($res_units - $i) * $res_pitch}]
    place_device RF$i sky130_fd_pr__res_xhigh_po_0p69 $res_x $res_y($i) 90 l $res_length
}
for {set i 1} {$i < $res_units} {incr i} {
    set next [expr {$i + 1}]
    set x [expr {$i % 2 ? $res_x + $res_end : $res_x - $res_end}]
    rect metal1 [expr {$x - 0.15}] $res_y($next) [expr {$x + 0.15}] $res_y($i)
    set y [expr {$res_y($i) - $res_pitch / 2}]
    rect locali [expr {$res_x - 0.15}] [expr {$y - 0.3}] [expr {$res_x + 0.15}] [expr {$y + 0.3}]
}

# VSS strip on the lowest guard ring, fed by the first pass gate's VSS tie
set strip_y [expr {$res_y($res_units) - $res_ring}]
set strip_east [expr {$res_x + $res_ring_end - 1.0}]
for {set x [expr {$res_x - $res_ring_end + 1.0}]} {$x <= $strip_east} {set x [expr {$x + 1.0}]} {
    rect mcon [expr {$x - 0.085}] [expr {$strip_y - 0.085}] [expr {$x + 0.085}] [expr {$strip_y + 0.085}]
}
lassign [dict get $ends [lindex $drivers 0]_vss] tie_x tie_y
rect metal1 [expr {$tie_x - 0.16}] [expr {$strip_y - 0.145}] [expr {$strip_east + 0.145}] [expr {$strip_y + 0.145}]
m3_line $tie_x $tie_y $strip_y
via12 $tie_x $strip_y x

# filt from RF7 down to S1, joining its strap above the gate tracks
set filt_y [track_y $row_filt]
via12 $filt_x $res_y($res_units)
m3_line $filt_x $filt_y $res_y($res_units)
via2 $filt_x $filt_y
track $row_filt $filt_x $switch_left(out)
via1 $switch_left(out) $filt_y

# vbg from S1f up its riser and west along the upper edge to RF1
set bus_y [expr {$res_y(1) + $res_ring + 0.7}]
set top_edge [expr {$bus_y + 0.6}]
track $row_local $vbg_x $switch_left(fast)
via1 $switch_left(fast) $local_y
via2 $vbg_x $local_y
m3_line $vbg_x $local_y $top_edge
set rf1_west [expr {$res_x - $res_end}]
via1 $rf1_west $res_y(1)
rect metal2 [expr {$rf1_west - 0.14}] $res_y(1) [expr {$rf1_west + 0.14}] $bus_y
rect metal2 [expr {$rf1_west - 0.14}] [expr {$bus_y - 0.2}] [expr {$vbg_x + 0.14}] [expr {$bus_y + 0.2}]
via2 $vbg_x $bus_y
pin vbg 7 metal3 [expr {$vbg_x - 0.15}] [expr {$top_edge - 0.6}] [expr {$vbg_x + 0.15}] $top_edge

# mid joins the four switches
track $row_mid $switch_right(out) $switch_left(in)
foreach x [list $switch_right(out) $switch_right(fast) $switch_left(tie) $switch_left(in)] {
    via1 $x $mid_y
}
via2 $mid_x $mid_y
m3_line $mid_x $mid_y $top_edge
pin mid 8 metal3 [expr {$mid_x - 0.15}] [expr {$top_edge - 0.6}] [expr {$mid_x + 0.15}] $top_edge

# vref
track $row_local $switch_right(tie) $vref_x
via1 $switch_right(tie) $local_y
via2 $vref_x $local_y
m3_line $vref_x $local_y $top_edge
pin vref 10 metal3 [expr {$vref_x - 0.15}] [expr {$top_edge - 0.6}] [expr {$vref_x + 0.15}] $top_edge

# VDDA risers west of the resistor, for the strap above
foreach x [list $pitch [expr {2 * $pitch}]] {
    via12 $x $vdda_y
    m3_line $x $vdda_y $top_edge
}

# hold leaves through the right-hand edge
set hold_y $mid_y
rect metal1 $switch_right(in) [expr {$hold_y - 0.15}] [expr {$right_edge - 0.3}] [expr {$hold_y + 0.15}]
via12 [expr {$right_edge - 0.45}] $hold_y
pin hold 9 metal3 [expr {$right_edge - 0.7}] [expr {$hold_y - 0.3}] $right_edge [expr {$hold_y + 0.3}]

# VSS strip on metal3 between S2's gate lines and HOLD
set shield_x [expr {[dict get $geometry MS2P x] + 0.07}]
via12 $shield_x $vss_y
m3_line $shield_x $vss_y [lindex [part MS2P right] 3]

# PHASE PINS
foreach {phase index} {fast 3 out 4 in 5 tie 6} {
    set x $phase_x($phase)
    pin phi_$phase $index metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.6
}

layout_end tswitch build/layout
