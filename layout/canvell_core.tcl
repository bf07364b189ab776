source [file join [file dirname [info script]] common.tcl]
layout_begin canvell_core
addpath build/layout

# LEAF OUTLINES AND PINS
# Leaf coordinates in um from each leaf's south-west corner. The script stops if a
# leaf has changed size, because every wire below is placed against these pins.
set leaf_size {
    bgr_core    {98.0 53.65}
    bgr_opamp   {129.615 35.26}
    bgr_startup {70.78 17.0}
    tswitch     {42.4 30.205}
    hold_cap    {49.34 46.42}
}
set core_pin_y {bg_en 36.64 gate 47.15 a 48.15 b 49.15 vbg 50.15}
set opamp_ibias_y 14.77
set startup_pin_y {gate 10.82 a 9.02 bg_en 6.62}
set startup_ibias_y 6.02
set switch_pin_x {phi_fast 1.3 phi_out 9.1 phi_tie 16.9 phi_in 24.7 vbg 33.8 mid 36.4 vref 39.0}
set switch_hold {42.05 5.8}
set switch_vdda_x {2.6 5.2}             ;# VDDA risers ending at the upper edge
set switch_vss_x {21.6 40.37}           ;# existing VSS via stacks on the bottom rail
set switch_vss_y 0.34
set hold_bar {10.585 21.81 38.755 24.61}

set strap_width 2.0
set channel_width 7.0
set switch_gap 1.0                      ;# bgr_core to tswitch
set hold_gap 1.5                        ;# tswitch's hold pin to the bottom plate of hold_cap

# WIRES
set wire_width_h 0.3
set wire_width_v 0.3
set wire_ends 0

# Metal3 to metal4 over an area; Magic fills the contact with as many cuts as fit
proc via3_area {x1 y1 x2 y2} {
    rect metal3 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect metal4 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect via3 $x1 $y1 $x2 $y2
}

proc place_leaf {name leaf x y} {
    global leaf_size
    box $x $y $x $y
    getcell $leaf 0 child 0 0 parent $x $y
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    lassign [dict get $leaf_size $leaf] width height
    if {abs($x2 - $x1 - $width) > 0.001 || abs($y2 - $y1 - $height) > 0.001} {
        error "$leaf is [expr {$x2 - $x1}] by [expr {$y2 - $y1}] um, expected $width by $height"
    }
}

# FLOORPLAN
# West to east: the op-amp over the start-up, a channel, bgr_core, then the
# T-switch beside hold_cap. VSS runs along the south edge and VDDA along the north
# edge on metal3; the phase pins leave through the south edge and vbg, mid and
# vref through the north edge.
lassign [dict get $leaf_size bgr_core] core_width core_height
lassign [dict get $leaf_size bgr_opamp] opamp_width opamp_height
lassign [dict get $leaf_size bgr_startup] startup_width startup_height
lassign [dict get $leaf_size tswitch] switch_width switch_height

set opamp_y [expr {$core_height - $opamp_height}]
set column_east $opamp_width
set core_x [expr {$column_east + $channel_width}]
set core_east [expr {$core_x + $core_width}]
set switch_x [expr {$core_east + $switch_gap}]
set hold_x [expr {$switch_x + $switch_width + $hold_gap}]
# tswitch's hold pin on the centre line of hold_cap's top-plate bar
set switch_y [expr {([lindex $hold_bar 1] + [lindex $hold_bar 3]) / 2.0 - [lindex $switch_hold 1]}]
set vdda_y1 [expr {$core_height - $strap_width}]

place_leaf xamp bgr_opamp 0 $opamp_y
place_leaf xstart bgr_startup [expr {$column_east - $startup_width}] 0
place_leaf xcore bgr_core $core_x 0
place_leaf xswitch tswitch $switch_x $switch_y
place_leaf xhold hold_cap $hold_x 0

# CHANNEL
# VSS and VDDA cross the start-up's a, bg_en and gate lines on metal4 spines
set vss_spine [expr {$column_east + 1.0}]
set vdda_spine [expr {$column_east + 2.5}]
set a_line [expr {$column_east + 4.0}]
set bg_en_line [expr {$column_east + 5.0}]
set gate_line [expr {$column_east + 6.0}]

# straps across the channel: VSS of the start-up and bgr_core, VDDA of the op-amp and bgr_core
rect metal3 $column_east 0 $core_x $strap_width
rect metal3 $column_east $vdda_y1 $core_x $core_height

# op-amp VSS down to the south strap
rect metal3 $column_east $opamp_y [expr {$vss_spine + 0.5}] [expr {$opamp_y + $strap_width}]
vwire metal4 $vss_spine 0.3 [expr {$opamp_y + $strap_width - 0.3}] 1.0
via3_area [expr {$vss_spine - 0.4}] 0.4 [expr {$vss_spine + 0.4}] 1.6
via3_area [expr {$vss_spine - 0.4}] [expr {$opamp_y + 0.4}] [expr {$vss_spine + 0.4}] [expr {$opamp_y + 1.6}]

# start-up VDDA up to the north strap
set startup_vdda_y1 [expr {$startup_height - $strap_width}]
rect metal3 $column_east $startup_vdda_y1 [expr {$vdda_spine + 0.6}] $startup_height
vwire metal4 $vdda_spine [expr {$startup_vdda_y1 + 0.3}] [expr {$core_height - 0.3}] 1.0
via3_area [expr {$vdda_spine - 0.4}] [expr {$startup_vdda_y1 + 0.4}] [expr {$vdda_spine + 0.4}] [expr {$startup_height - 0.4}]
via3_area [expr {$vdda_spine - 0.4}] [expr {$vdda_y1 + 0.4}] [expr {$vdda_spine + 0.4}] [expr {$core_height - 0.4}]

# op-amp to bgr_core at equal heights: out on gate, inn on a, inp on b, and bg_en
foreach {net core_net} {out gate inn a inp b bg_en bg_en} {
    set y [dict get $core_pin_y $core_net]
    hwire metal2 $y [expr {$column_east - 0.5}] [expr {$core_x + 0.5}] 0.5
}

# start-up's a, bg_en and gate up the channel
foreach {net line} [list a $a_line bg_en $bg_en_line gate $gate_line] {
    set y [dict get $startup_pin_y $net]
    hwire metal2 $y [expr {$column_east - 0.5}] [expr {$line + 0.14}] 0.5
    via2 $line $y
    set y_core [dict get $core_pin_y $net]
    vwire metal3 $line $y $y_core 0.4
    via2 $line $y_core
}

# bg_en on to the south edge, under the VSS strap on metal2
set y [dict get $startup_pin_y bg_en]
vwire metal2 $bg_en_line 0 $y 0.3

# ibias from the start-up's west edge round the op-amp's west edge to its pin
set ibias_line -1.5                     ;# clear of the op-amp's MIM bottom plates on metal3
set opamp_ibias [expr {$opamp_y + $opamp_ibias_y}]
set startup_x [expr {$column_east - $startup_width}]
hwire metal2 $startup_ibias_y $ibias_line [expr {$startup_x + 0.5}]
via2 $ibias_line $startup_ibias_y
vwire metal3 $ibias_line $startup_ibias_y $opamp_ibias
via2 $ibias_line $opamp_ibias
hwire metal2 $opamp_ibias [expr {$ibias_line - 0.3}] 0.6

# T-SWITCH
proc switch_xy {x y} {
    global switch_x switch_y
    list [expr {$switch_x + $x}] [expr {$switch_y + $y}]
}
# VSS strap from bgr_core to hold_cap's bottom plate, and tswitch's rail down to it
rect metal3 $core_east 0 $hold_x $strap_width
foreach x $switch_vss_x {
    lassign [switch_xy $x $switch_vss_y] x y
    vwire metal3 $x [expr {$strap_width - 0.5}] $y 0.33
}

# VDDA strap from bgr_core over tswitch's VDDA risers, and down to them
set vdda_east [expr {$switch_x + [lindex $switch_vdda_x end] + 0.4}]
rect metal3 $core_east $vdda_y1 $vdda_east $core_height
foreach x $switch_vdda_x {
    lassign [switch_xy $x $switch_height] x y
    vwire metal3 $x [expr {$y - 0.6}] [expr {$vdda_y1 + 0.5}] 0.33
}

# vbg from bgr_core's east pin to the top of tswitch, then on to the north edge
set vbg_y [dict get $core_pin_y vbg]
lassign [switch_xy [dict get $switch_pin_x vbg] $switch_height] vbg_x top
hwire metal2 $vbg_y [expr {$core_east - 0.5}] [expr {$vbg_x + 0.14}] 0.5
via2 $vbg_x $vbg_y
foreach net {vbg mid vref} {
    lassign [switch_xy [dict get $switch_pin_x $net] $switch_height] x top
    vwire metal3 $x [expr {$top - 0.6}] $core_height 0.3
}

# phase lines down to the south edge, dropping to metal2 under the VSS strap
set drop_y [expr {$strap_width + 1.0}]
foreach net {phi_fast phi_out phi_tie phi_in} {
    lassign [switch_xy [dict get $switch_pin_x $net] 0] x bottom
    vwire metal3 $x $drop_y [expr {$bottom + 0.6}] 0.3
    via2 $x $drop_y
    vwire metal2 $x 0 $drop_y 0.28
}

# HOLD
# Up to metal4 on tswitch's pin and straight into the 1.6 um gap between the
# two western units, so the wire is short and crosses only the VSS bottom plate.
# No phase line runs beside it here; inside tswitch a VSS strip already stands
# between S2's gate lines and HOLD.
lassign [switch_xy {*}$switch_hold] hold_pin_x hold_y
via3_area [expr {$hold_pin_x - 0.16}] [expr {$hold_y - 0.16}] [expr {$hold_pin_x + 0.16}] [expr {$hold_y + 0.16}]
hwire metal4 $hold_y [expr {$hold_pin_x - 0.21}] [expr {$hold_x + [lindex $hold_bar 0] + 0.5}] 0.6

# PORTS
pin VDDA 1 metal3 $column_east $vdda_y1 $core_x $core_height
pin VSS 2 metal3 $column_east 0 $core_x $strap_width
pin bg_en 3 metal2 [expr {$bg_en_line - 0.15}] 0 [expr {$bg_en_line + 0.15}] 0.5
pin ibias 4 metal2 [expr {$ibias_line - 0.3}] [expr {$opamp_ibias - 0.15}] [expr {$ibias_line + 0.3}] [expr {$opamp_ibias + 0.15}]
set index 5
foreach net {phi_fast phi_out phi_in phi_tie} {
    lassign [switch_xy [dict get $switch_pin_x $net] 0] x bottom
    pin $net $index metal2 [expr {$x - 0.14}] 0 [expr {$x + 0.14}] 0.5
    incr index
}
foreach {net index} {vbg 9 mid 10 vref 12} {
    lassign [switch_xy [dict get $switch_pin_x $net] 0] x bottom
    pin $net $index metal3 [expr {$x - 0.15}] [expr {$core_height - 0.6}] [expr {$x + 0.15}] $core_height
}
set x [expr {$switch_x + $switch_width + $hold_gap / 2.0}]
pin hold 11 metal4 [expr {$x - 0.3}] [expr {$hold_y - 0.3}] [expr {$x + 0.3}] [expr {$hold_y + 0.3}]

# Only this cell is written as .mag; the leaves' own scripts write theirs
select top cell
set here [pwd]
cd build/layout
save canvell_core
gds write canvell_core.gds
cd $here
quit -noprompt
