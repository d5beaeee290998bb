# Every block builds in a folder of its own and writes its GDS beside it, since Magic loads
# any .mag of a cell's name that it finds in the working folder.
proc open_layout {name} {
    set project [file normalize [file join [file dirname [info script]] ..]]
    set folder [file join $project build layout $name]
    file delete -force $folder
    file mkdir $folder
    cd $folder

    # The kit's SRAM macros hold cells named write_driver and wordline_driver, which load would
    # open in place of a new cell, so only the block's own folder is searched.
    path search .
    return [file join $project build layout $name.gds]
}

proc rectangle {layer left bottom right top} {
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rectangle $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc transistor {kind width length} {
    magic::gencell_makecell sky130::sky130_fd_pr__$kind w $width l $length \
        guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0
}

proc place {cell name x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# poly contact with its pad; the 0.08 um poly overlap goes along axis
proc poly_contact {x y axis} {
    if {$axis eq "vertical"} {
        set across 0.135
        set along 0.165
    } else {
        set across 0.165
        set along 0.135
    }
    rectangle poly [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]
    square polycont $x $y 0.17
}

# li to metal1 to metal2, landing a vertical metal2 track
proc landing {x y} {
    rectangle metal1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    square mcon $x $y 0.17
    via $x $y
}

proc via {x y} {
    rectangle metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

proc track {x bottom top} {
    rectangle metal2 [expr {$x - 0.07}] $bottom [expr {$x + 0.07}] $top
}

# metal2 to metal4; the metal3 pad is tall for its minimum area
proc upper_via {x y} {
    rectangle metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square via2 $x $y 0.28
    rectangle metal3 [expr {$x - 0.19}] [expr {$y - 0.32}] [expr {$x + 0.19}] [expr {$y + 0.32}]
    square via3 $x $y 0.32
    square metal4 $x $y 0.34
}

proc upper_track {x bottom top} {
    rectangle metal4 [expr {$x - 0.17}] $bottom [expr {$x + 0.17}] $top
}

proc poly_line {x bottom top} {
    rectangle poly [expr {$x - 0.075}] $bottom [expr {$x + 0.075}] $top
}

proc li_line {x bottom top} {
    rectangle li [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
}

proc li_bar {y left right} {
    rectangle li $left [expr {$y - 0.085}] $right [expr {$y + 0.085}]
}

proc mcon {x y} {
    square mcon $x $y 0.17
}

# poly contact with its li pad, along li_axis
proc gate_pad {x y li_axis} {
    poly_contact $x $y vertical
    if {$li_axis eq "vertical"} {
        rectangle li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        rectangle li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
}

proc ntap {x y} {
    rectangle nsubdiff [expr {$x - 0.145}] [expr {$y - 0.205}] [expr {$x + 0.145}] [expr {$y + 0.205}]
    square nsubdiffcont $x $y 0.17
    li_line $x [expr {$y - 0.165}] [expr {$y + 0.165}]
}

proc ptap {x y} {
    rectangle psubdiff [expr {$x - 0.145}] [expr {$y - 0.205}] [expr {$x + 0.145}] [expr {$y + 0.205}]
    square psubdiffcont $x $y 0.17
    li_line $x [expr {$y - 0.165}] [expr {$y + 0.165}]
}

proc port_label {name index layer x y} {
    box values [expr {$x - 0.05}]um [expr {$y - 0.05}]um [expr {$x + 0.05}]um [expr {$y + 0.05}]um
    label $name c $layer
    port make $index
}
