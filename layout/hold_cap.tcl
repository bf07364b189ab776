source [file join [file dirname [info script]] common.tcl]
layout_begin hold_cap

set device sky130_fd_pr__cap_mim_m3_1
# Magic counts metal4 over the MIM as metal4 to metal3 overlap, although the top
# plate shields it, so the top-plate contact is kept to a fifth of each unit.
set unit {w 22.21 l 22.21 ccov 20}
set gap 1.6

# UNIT OUTLINE
# One unit is drawn at the origin to read where its MIM and bottom plate sit
place_device probe $device 0 0 0 {*}$unit
lassign [device_box probe 0 0 0 mimcap {-20 -20 20 20}] mim_x1 mim_y1 mim_x2 mim_y2
lassign [device_box probe 0 0 0 metal3 {-20 -20 20 20}] plate_x1 plate_y1 plate_x2 plate_y2
lassign [device_box probe 0 0 0 mimcapcontact {-20 -20 20 20}] top_x1 top_y1 top_x2 top_y2
select cell probe
delete

# UNITS
# Two by two, the left pair mirrored, so every bottom-plate contact faces outward
# and the four top plates meet in the middle of the array
set dx [expr {$gap / 2 - $mim_x1}]
set dy [expr {$gap / 2 - $mim_y1}]
set cx [expr {$dx + $plate_x2}]
set cy [expr {$dy - $plate_y1}]
set index 1
foreach {sx sy orient} {-1 -1 h 1 -1 0 -1 1 h 1 1 0} {
    place_device C$index $device [expr {$cx + $sx * $dx}] [expr {$cy + $sy * $dy}] $orient {*}$unit
    incr index
}

# BOTTOM PLATE
# The four bottom plates are joined into one metal3 sheet on VSS
set width [expr {2 * ($dx + $plate_x2)}]
set height [expr {2 * ($dy + $plate_y2)}]
rect metal3 0 0 $width $height
pin VSS 2 metal3 0 0 $width 1.0

# TOP PLATE
# One bar of metal4 across the middle joins the four top-plate contacts, so HOLD
# stays away from the edges of the array
set bar_x1 [expr {$cx - $dx - $top_x2}]
set bar_x2 [expr {$cx + $dx + $top_x2}]
set bar_y1 [expr {$cy - $dy + $top_y2 - 0.4}]
set bar_y2 [expr {$cy + $dy + $top_y1 + 0.4}]
rect metal4 $bar_x1 $bar_y1 $bar_x2 $bar_y2
pin hold 1 metal4 [expr {$cx - 0.5}] [expr {$cy - 0.5}] [expr {$cx + 0.5}] [expr {$cy + 0.5}]

layout_end hold_cap build/layout
