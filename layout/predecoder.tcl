source [file join [file dirname [info script]] shapes.tcl]
set gds [open_layout predecoder]

set row_height 4.22
set right_edge 5.05

# heights inside a row, measured from its vss side
set nfet_y 1.32
set pfet_y 3.34
set low_lane 2.12
set high_lane 2.66

# gate columns
set inverter_x 0.6
set enable_x 1.6
set a1_x 2.6
set a0_x 3.04
set driver_x 4.04
set hold_x 4.48

# metal2 tracks
set enable_track 1.8
set address_tracks [dict create a1 2.26 a1_b 2.6 a0_b 3.04 a0 3.38]
set vddp_track 3.8
set vss_track 4.26
set hold_track 4.68

# Odd rows are mirrored, so that the rows share their rails and the block has vss at both edges.
proc at {row local} {
    global row_height
    set base [expr {$row * $row_height}]
    if {$row % 2} {
        return [format %.3f [expr {$base + $row_height - $local}]]
    }
    return [format %.3f [expr {$base + $local}]]
}

proc band {layer row left bottom right top} {
    set lower [at $row $bottom]
    set upper [at $row $top]
    if {$lower > $upper} {
        lassign [list $upper $lower] lower upper
    }
    rectangle $layer $left $lower $right $upper
}

proc gate_contact {gate_x pad_x y} {
    poly_contact $pad_x $y vertical
    set left [expr {min($gate_x - 0.075, $pad_x - 0.135)}]
    set right [expr {max($gate_x + 0.075, $pad_x + 0.135)}]
    rectangle poly $left [expr {$y - 0.165}] $right [expr {$y + 0.165}]
    rectangle li [expr {$pad_x - 0.085}] [expr {$y - 0.165}] [expr {$pad_x + 0.085}] [expr {$y + 0.165}]
    square mcon $pad_x $y 0.17
    rectangle metal1 [expr {$pad_x - 0.13}] [expr {$y - 0.17}] [expr {$pad_x + 0.13}] [expr {$y + 0.17}]
}

# gate poly from the nfet's end cap to the pfet's
proc gate_column {row x nfet_width pfet_width} {
    global nfet_y pfet_y
    band poly $row [expr {$x - 0.075}] [expr {$nfet_y + $nfet_width / 2 + 0.05}] \
        [expr {$x + 0.075}] [expr {$pfet_y - $pfet_width / 2 - 0.05}]
}

proc strip {row x bottom top} {
    band li $row [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
}

proc supplies {row} {
    global right_edge
    set edge [expr {$row == 0 || $row == 3}]

    # rails
    band metal1 $row 0 0 $right_edge 0.3
    band metal1 $row 0 4.07 $right_edge 4.22

    # substrate taps under vss
    # In the edge rows li and mcon stay 0.095 um inside the block, to keep their spacing to a
    # stacked copy's.
    band psubdiff $row 0.2 0.325 4.85 0.615
    band li $row 0.2 [expr {$edge ? 0.095 : 0}] 4.85 0.555
    for {set x 0.405} {$x < 4.7} {set x [expr {$x + 0.5}]} {
        square psubdiffcont $x [at $row 0.47] 0.17
        square mcon $x [at $row [expr {$edge ? 0.18 : 0}]] 0.17
    }

    # vddp well and its taps
    band nwell $row 0.05 2.4 4.6 4.22
    band nsubdiff $row 0.25 4.075 4.4 4.22
    band li $row 0.25 3.98 4.4 4.22
    for {set x 0.455} {$x < 4.2} {set x [expr {$x + 0.5}]} {
        square nsubdiffcont $x [at $row 4.22] 0.17
        square mcon $x [at $row 4.22] 0.17
    }
}

proc line_gate {row line a1_net a0_net} {
    global devices nfet_y pfet_y low_lane high_lane right_edge address_tracks
    global enable_x a1_x a0_x driver_x hold_x enable_track hold_track
    set n [at $row $nfet_y]
    set p [at $row $pfet_y]
    set low [at $row $low_lane]
    set high [at $row $high_lane]

    # nand and output inverter
    place [dict get $devices n064] XM${line}nc $enable_x $n
    place [dict get $devices n084] XM${line}na $a1_x $n
    place [dict get $devices n084] XM${line}nb $a0_x $n
    place [dict get $devices n042] XM${line}dn $driver_x $n
    place [dict get $devices n042] XMhold$line $hold_x $n
    place [dict get $devices p042] XM${line}pc $enable_x $p
    place [dict get $devices p042] XM${line}pa $a1_x $p
    place [dict get $devices p042] XM${line}pb $a0_x $p
    place [dict get $devices p084] XM${line}dp $driver_x $p

    # gates
    gate_column $row $enable_x 0.64 0.42
    gate_column $row $a1_x 0.84 0.42
    gate_column $row $a0_x 0.84 0.42
    gate_column $row $driver_x 0.42 0.84
    band poly $row [expr {$hold_x - 0.075}] [expr {$nfet_y + 0.26}] [expr {$hold_x + 0.075}] $low_lane
    gate_contact $enable_x $enable_track $low
    via $enable_track $low
    gate_contact $hold_x $hold_track $low
    via $hold_track $low

    # address inputs, on the gate or one track aside
    gate_contact $a1_x $a1_x $low
    set track [dict get $address_tracks $a1_net]
    rectangle metal1 [expr {min($track, $a1_x) - 0.13}] [expr {$low - 0.17}] \
        [expr {max($track, $a1_x) + 0.13}] [expr {$low + 0.17}]
    via $track $low
    gate_contact $a0_x $a0_x $high
    set track [dict get $address_tracks $a0_net]
    rectangle metal1 [expr {min($track, $a0_x) - 0.13}] [expr {$high - 0.17}] \
        [expr {max($track, $a0_x) + 0.13}] [expr {$high + 0.17}]
    via $track $high

    # line_b to the drains and the driver gate
    strip $row [expr {$enable_x - 0.22}] $nfet_y $pfet_y
    square mcon [expr {$enable_x - 0.22}] $p 0.17
    square mcon [expr {$a1_x + 0.22}] $p 0.17
    rectangle metal1 [expr {$enable_x - 0.38}] [expr {$p - 0.13}] [expr {$driver_x - 0.07}] [expr {$p + 0.13}]
    gate_contact $driver_x [expr {$driver_x - 0.2}] $low
    band metal1 $row [expr {$driver_x - 0.33}] $low_lane [expr {$driver_x - 0.07}] $pfet_y

    # stack node between the enable and a1 devices
    band li $row [expr {$enable_x + 0.135}] [expr {$nfet_y - 0.085}] [expr {$a1_x - 0.135}] [expr {$nfet_y + 0.085}]

    # supply contacts
    foreach x [list [expr {$a0_x + 0.22}] [expr {$driver_x - 0.22}] [expr {$hold_x + 0.22}]] {
        strip $row $x 0.5 $nfet_y
    }
    foreach x [list [expr {$enable_x + 0.22}] [expr {$a1_x - 0.22}] [expr {$a0_x + 0.22}] [expr {$driver_x - 0.22}]] {
        strip $row $x $pfet_y 4.0
    }

    # output
    set output_x [expr {$driver_x + 0.22}]
    strip $row $output_x $nfet_y $pfet_y
    square mcon $output_x $n 0.17
    rectangle metal1 [expr {$output_x - 0.16}] [expr {$n - 0.13}] $right_edge [expr {$n + 0.13}]
}

# input at a via on the pin's metal2 line, complement out to its track at the nfet's height
proc address_inverter {row name input_y complement_track} {
    global devices nfet_y pfet_y low_lane inverter_x
    set n [at $row $nfet_y]
    set p [at $row $pfet_y]
    set low [at $row $low_lane]

    place [dict get $devices n042] XM${name}n $inverter_x $n
    place [dict get $devices p084] XM${name}p $inverter_x $p
    gate_column $row $inverter_x 0.42 0.84
    gate_contact $inverter_x [expr {$inverter_x - 0.2}] $low
    via [expr {$inverter_x - 0.2}] $input_y
    rectangle metal1 [expr {$inverter_x - 0.33}] [expr {min($input_y, $low) - 0.17}] \
        [expr {$inverter_x - 0.07}] [expr {max($input_y, $low) + 0.17}]

    set output_x [expr {$inverter_x + 0.22}]
    strip $row $output_x $nfet_y $pfet_y
    square mcon $output_x $n 0.17
    rectangle metal1 [expr {$output_x - 0.13}] [expr {$n - 0.17}] [expr {$complement_track + 0.13}] [expr {$n + 0.17}]
    via $complement_track $n

    strip $row [expr {$inverter_x - 0.22}] 0.5 $nfet_y
    strip $row [expr {$inverter_x - 0.22}] $pfet_y 4.0
}

set devices [dict create \
    n042 [transistor nfet_01v8 0.42 0.15] \
    n064 [transistor nfet_01v8 0.64 0.15] \
    n084 [transistor nfet_01v8 0.84 0.15] \
    p042 [transistor pfet_01v8 0.42 0.15] \
    p084 [transistor pfet_01v8 0.84 0.15]]

load predecoder

# rows bottom to top carry line0 to line3
foreach row {0 1 2 3} a1_net {a1_b a1_b a1 a1} a0_net {a0_b a0 a0_b a0} {
    supplies $row
    line_gate $row $row $a1_net $a0_net
}

# address complements in the edge rows, below and above the tracks they feed
set a0_y 0.9
set a1_y [expr {4 * $row_height - 0.9}]
address_inverter 0 a0 $a0_y [dict get $address_tracks a0_b]
address_inverter 3 a1 $a1_y [dict get $address_tracks a1_b]

# input pins and tracks
set hold_y 0.45
set enable_y [expr {2 * $row_height}]
rectangle metal2 0 [expr {$hold_y - 0.07}] [expr {$hold_track + 0.07}] [expr {$hold_y + 0.07}]
rectangle metal2 0 [expr {$a0_y - 0.07}] [expr {[dict get $address_tracks a0] + 0.07}] [expr {$a0_y + 0.07}]
rectangle metal2 0 [expr {$enable_y - 0.07}] [expr {$enable_track + 0.07}] [expr {$enable_y + 0.07}]
rectangle metal2 0 [expr {$a1_y - 0.07}] [expr {[dict get $address_tracks a1] + 0.07}] [expr {$a1_y + 0.07}]
track $enable_track [at 0 $low_lane] [at 3 $low_lane]
track $hold_track $hold_y [at 3 $low_lane]
track [dict get $address_tracks a0] $a0_y [at 3 $high_lane]
track [dict get $address_tracks a0_b] [at 0 $nfet_y] [at 2 $high_lane]
track [dict get $address_tracks a1_b] [at 0 $low_lane] [at 3 $nfet_y]
track [dict get $address_tracks a1] [at 2 $low_lane] $a1_y

# supply straps
# The bottom vss rail reaches its strap through metal1, because the hold pin crosses below the strap.
foreach y [list [at 0 4.22] [at 2 4.22]] {
    via $vddp_track $y
}
track $vddp_track [at 0 4.22] [at 2 4.22]
set top_vss [expr {4 * $row_height - 0.16}]
foreach y [list 0.85 [at 1 0] $top_vss] {
    via $vss_track $y
}
track $vss_track 0.85 $top_vss
rectangle metal1 [expr {$vss_track - 0.13}] 0 [expr {$vss_track + 0.13}] 1.02

# ports
port_label a0 1 metal2 0.1 $a0_y
port_label a1 2 metal2 0.1 $a1_y
port_label enable 3 metal2 0.1 $enable_y
port_label hold 4 metal2 0.1 $hold_y
foreach row {0 1 2 3} {
    port_label line$row [expr {5 + $row}] metal1 [expr {$right_edge - 0.1}] [at $row $nfet_y]
}
port_label vddp 9 metal1 0.1 [at 0 4.22]
port_label vss 10 metal1 0.1 0.15

gds write $gds
quit -noprompt
