# Every script works in um
proc layout_begin {cell} {
    drc off
    units microns
    load $cell -silent
    box 0 0 0 0
}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Place a kit device with its own origin at (x, y). The generator places a new
# device by its bounding box, so the instance is put down again by its origin.
# Orientation h mirrors it left to right.
proc place_device {name device x y {orient 0} args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    move_device $name $x $y $orient
}

proc move_device {name x y {orient 0}} {
    set def [instance list celldef $name]
    select cell $name
    delete
    box $x $y $x $y
    getcell $def $orient child 0 0 parent $x $y
    identify $name
    select clear
}

# Bounding box of one layer inside part of a placed device, in the parent's
# coordinates. The part is given relative to the device's origin, before mirroring.
proc device_box {name x y orient layers part} {
    set parent [cellname list self]
    load [instance list celldef $name]
    box {*}$part
    select clear
    select area $layers
    lassign [select bbox] x1 y1 x2 y2
    select clear
    load $parent
    if {$orient eq "h"} {
        return [list [expr {$x - $x2}] [expr {$y + $y1}] [expr {$x - $x1}] [expr {$y + $y2}]]
    }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# WIRES
# A wire centred on its line. Each script sets wire_width_h, wire_width_v and
# wire_ends (1 runs the wire half its width past both ends, 0 stops it flush).
proc hwire {layer y x1 x2 {width ""}} {
    global wire_width_h wire_ends
    if {$width eq ""} {set width $wire_width_h}
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    set half [expr {$width / 2.0}]
    set past [expr {$wire_ends ? $half : 0}]
    rect $layer [expr {$x1 - $past}] [expr {$y - $half}] [expr {$x2 + $past}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width ""}} {
    global wire_width_v wire_ends
    if {$width eq ""} {set width $wire_width_v}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    set half [expr {$width / 2.0}]
    set past [expr {$wire_ends ? $half : 0}]
    rect $layer [expr {$x - $half}] [expr {$y1 - $past}] [expr {$x + $half}] [expr {$y2 + $past}]
}

# A kit MOSFET drawn once at the origin and deleted again. A gate contact on one
# side only shifts the device inside its cell, so its source, drain and gate
# contacts, the ring's taps south and north, and its half size are read back.
proc probe_mos {kind size args} {
    set device [expr {$kind eq "p" ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8"}]
    place_device probe $device 0 0 0 {*}$size nf 1 {*}$args
    set found [dict create]
    foreach {key layers part} {
        source ndiffc,pdiffc {-20 -20 0 20}
        drain ndiffc,pdiffc {0 -20 20 20}
        gate polycont {-20 -20 20 20}
        south psubdiffcont,nsubdiffcont {-0.5 -20 0.5 0}
        north psubdiffcont,nsubdiffcont {-0.5 0 0.5 20}
    } {
        lassign [device_box probe 0 0 0 $layers $part] x1 y1 x2 y2
        dict set found $key [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    select cell probe
    lassign [box values] x1 y1 x2 y2
    dict set found half [list [expr {($x2 - $x1) / 2.0}] [expr {($y2 - $y1) / 2.0}]]
    delete
    return $found
}

# VIAS
# Each via is drawn at its minimum size, with its metals stretched along y or x
proc via1 {x y {along y}} {
    lassign [expr {$along eq "y" ? {0.13 0.16} : {0.16 0.13}}] half_x half_y
    rect metal1 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect metal2 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.185}] [expr {$x + 0.165}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via12 {x y {along y}} {
    via1 $x $y $along
    via2 $x $y
}

# A port: metal with its label, numbered in the schematic's port order
proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Write the cell with its device cells as .mag, and the whole of it as GDS.
# A kit cell read from under PDK_ROOT (the pnp) is made read-only and left out,
# because writeall force would otherwise write it back into the kit.
proc layout_end {cell folder} {
    set kit [file normalize $::env(PDK_ROOT)]
    set own {}
    foreach name [cellname list allcells] {
        if {$name eq "(UNNAMED)"} continue
        set path [cellname list filepath $name]
        if {$path ne "default" && [string match $kit/* [file normalize $path]]} {
            cellname writeable $name false
        } else {
            lappend own $name
        }
    }
    select top cell
    file mkdir $folder
    set here [pwd]
    cd $folder
    writeall force {*}$own
    gds write $cell.gds
    cd $here
    quit -noprompt
}
