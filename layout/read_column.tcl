source [file join [file dirname [info script]] shapes.tcl]
set gds [open_layout read_column]

set cell_width 2.6
set cell_height 4.22
set rows 16

# track centres
# rbl alone runs on metal4, where it couples less to the substrate and to the metal1 lines
# below than on metal3. It sits over the gap between vdd and wblb, next to the read stack's
# drain, and steps over to the sense gate's column below the array.
set wbl_track 0.62
set vss_track 1.06
set vdd_track 1.5
set rbl_track 1.94
set wblb_track 2.38
set sense_track 1.5
set sn_track 1.94

proc draw_bitcell {devices} {
    global cell_width cell_height vdd_track wbl_track vss_track wblb_track rbl_track
    load bitcell
    set right $cell_width

    # read stack, core pair and pull-ups
    place [dict get $devices read] XM7 1.72 0.85
    place [dict get $devices read] XM8 2.16 0.85
    place [dict get $devices pass] XM5 0.84 2.14
    place [dict get $devices pass] XM1 1.28 2.14
    place [dict get $devices pass] XM3 1.72 2.14
    place [dict get $devices pass] XM6 2.16 2.14
    place [dict get $devices load] XM2 1.23 3.77
    place [dict get $devices load] XM4 1.77 3.77

    # wells and taps
    rectangle nwell 0 3.25 $right 4.29
    rectangle nsubdiff 0.255 3.565 0.545 3.975
    square nsubdiffcont 0.4 3.77 0.17
    rectangle li 0.315 3.595 0.485 3.945
    rectangle psubdiff 0.675 0.645 1.085 1.055
    square psubdiffcont 0.88 0.85 0.17
    rectangle li 0.715 0.765 1.585 0.935

    # gate columns of the cross-coupled pair
    rectangle poly 1.205 2.35 1.355 3.56
    rectangle poly 1.645 1.15 1.795 3.56
    rectangle poly 1.645 3.3 1.895 3.56
    poly_contact 1.3 2.705 vertical
    poly_contact 1.7 3.205 vertical

    # cross-coupling
    rectangle li 0.875 2.2 1.045 3.6
    rectangle li 1.955 2.2 2.125 3.6
    rectangle li 1.215 2.54 1.385 2.87
    rectangle li 1.215 2.62 2.125 2.79
    rectangle li 1.615 3.04 1.785 3.37
    rectangle li 0.875 3.12 1.785 3.29

    # wordlines
    poly_contact 0.84 1.655 vertical
    poly_contact 2.16 1.655 vertical
    poly_contact 2.16 0.275 vertical
    foreach {x y} {0.84 1.655 2.16 1.655 2.16 0.275} {
        rectangle li [expr {$x - 0.175}] [expr {$y - 0.085}] [expr {$x + 0.175}] [expr {$y + 0.085}]
        square mcon $x $y 0.17
    }
    rectangle poly 0.765 1.82 0.915 1.93
    rectangle poly 2.085 1.82 2.235 1.93
    rectangle poly 2.085 0.44 2.235 0.55
    rectangle metal1 0 1.54 $right 1.77
    rectangle metal1 0 0.16 $right 0.39

    # supplies
    rectangle metal1 0 3.635 $right 3.905
    square mcon 0.4 3.77 0.17
    square mcon 1.5 3.77 0.17
    via $vdd_track 3.77
    rectangle li 1.415 1.15 1.585 1.93
    landing $vss_track 0.85

    # bitlines
    landing $wbl_track 2.14
    landing $wblb_track 2.14
    square mcon 2.38 0.85 0.17
    rectangle metal1 [expr {$rbl_track - 0.13}] 0.68 2.525 1.02
    via $rbl_track 0.85
    upper_via $rbl_track 0.85
    upper_track $rbl_track 0 $cell_height
    foreach x [list $wbl_track $vss_track $vdd_track $wblb_track] {
        track $x 0 $cell_height
    }
}

proc draw_periphery {devices} {
    global cell_width vss_track rbl_track sense_track sn_track wbl_track wblb_track
    set right $cell_width

    # sense inverter, precharge and keeper
    place [dict get $devices pass] sense_n 1.72 -0.71
    place [dict get $devices sense] sense_p 1.72 -2.2
    place [dict get $devices precharge] precharge 0.655 -3.61
    place [dict get $devices keeper] keeper_long 1.345 -3.61
    place [dict get $devices pass_p] keeper_gate 2.035 -3.61
    place [dict get $devices pass] hold 0.62 -0.71

    # vddp well and its tap
    rectangle nwell 0 -4.13 $right -1.26
    rectangle nsubdiff 0.29 -2.505 0.58 -2.095
    square nsubdiffcont 0.435 -2.3 0.17
    rectangle li 0.35 -3.4 0.52 -2.135

    # vss
    rectangle metal1 0 -0.35 $right -0.07
    rectangle li 1.415 -0.5 1.585 -0.125
    square mcon 1.5 -0.21 0.17
    via $vss_track -0.21
    track $vss_track -0.21 0

    # vddp
    rectangle metal1 0 -3.22 $right -2.99
    rectangle li 1.415 -3.19 1.585 -2.4
    rectangle li 2.17 -3.4 2.34 -3.02
    foreach x {0.435 1.5 2.255} {
        square mcon $x -3.105 0.17
    }

    # rbl to the sense gates and the precharge drain
    rectangle poly 1.645 -1.8 1.795 -0.92
    rectangle poly 1.365 -1.41 1.7 -1.08
    square polycont 1.5 -1.245 0.17
    rectangle li 1.335 -1.33 1.665 -1.16
    landing $sense_track -1.245
    upper_via $sense_track -1.245
    square mcon 0.875 -3.61 0.17
    rectangle metal1 0.73 -3.77 1.63 -3.45
    via $sense_track -3.61
    upper_via $sense_track -3.61
    upper_track $sense_track -3.61 0.17
    rectangle metal4 [expr {$sense_track - 0.17}] -0.17 [expr {$rbl_track + 0.17}] 0.17

    # vss to the gate of the long keeper device
    track $vss_track -4.145 -0.21
    rectangle metal2 [expr {$vss_track - 0.07}] -4.305 1.475 -3.985
    rectangle poly 1.02 -4.31 1.67 -3.82
    poly_contact 1.345 -4.145 vertical
    rectangle li 1.18 -4.23 1.51 -4.06
    landing 1.345 -4.145

    # sn to the keeper gate and the port
    landing $sn_track -0.71
    landing $sn_track -2.2
    rectangle poly 1.96 -4.0 2.11 -3.82
    poly_contact 2.035 -4.145 vertical
    rectangle li 1.87 -4.23 2.2 -4.06
    square mcon 2.035 -4.145 0.17
    rectangle metal1 1.76 -4.315 2.165 -3.975
    via $sn_track -4.145
    track $sn_track -4.82 -0.71

    # wbl and wblb down to the write driver below
    track $wbl_track -4.82 0
    track $wblb_track -4.82 0

    # pchb
    poly_contact 0.655 -4.145 vertical
    rectangle poly 0.58 -4.0 0.73 -3.82
    rectangle li 0.49 -4.23 0.82 -4.06
    rectangle li 0.57 -4.695 0.74 -4.06
    square mcon 0.655 -4.61 0.17
    rectangle metal1 0 -4.75 $right -4.47

    # hold device, from rbl at the sense gate contact to vss
    rectangle li 0.315 -0.94 0.485 -0.125
    square mcon 0.4 -0.21 0.17
    rectangle li 0.755 -1.33 0.925 -0.48
    rectangle li 0.755 -1.33 1.335 -1.16

    # hold; its rail stops short of both sides because neighbouring columns can take different nets
    rectangle poly 0.545 -1.56 0.695 -0.37
    poly_contact 0.62 -1.725 vertical
    rectangle li 0.455 -1.81 0.785 -1.64
    square mcon 0.62 -1.725 0.17
    rectangle metal1 0.07 -1.865 [expr {$right - 0.07}] -1.585
}

proc draw_column {} {
    global rows cell_height vdd_track wbl_track wblb_track sn_track
    load read_column

    # row 0 is farthest from the sense stage
    for {set row 0} {$row < $rows} {incr row} {
        set bottom [expr {($rows - 1 - $row) * $cell_height}]
        getcell bitcell child 0 0 parent 0um ${bottom}um
        identify xcell$row
    }

    draw_periphery $::devices

    set top [expr {$rows * $cell_height - 0.2}]
    port_label wbl 1 metal2 $wbl_track -4.7
    port_label wblb 2 metal2 $wblb_track -4.7
    for {set row 0} {$row < $rows} {incr row} {
        set bottom [expr {($rows - 1 - $row) * $cell_height}]
        port_label wwl$row [expr {3 + $row}] metal1 0.2 [expr {$bottom + 1.655}]
        port_label rwl$row [expr {19 + $row}] metal1 0.2 [expr {$bottom + 0.275}]
    }
    port_label pchb 35 metal1 0.2 -4.61
    port_label hold 36 metal1 0.2 -1.725
    port_label sn 37 metal2 $sn_track -4.7
    port_label vdd 38 metal2 $vdd_track $top
    port_label vddp 39 metal1 0.2 -3.105
    port_label vss 40 metal1 0.2 -0.21
}

set devices [dict create \
    pass [transistor nfet_01v8 0.42 0.15] \
    read [transistor nfet_01v8 0.6 0.15] \
    load [transistor pfet_01v8 0.42 0.25] \
    sense [transistor pfet_01v8 0.84 0.15] \
    keeper [transistor pfet_01v8 0.42 0.65] \
    pass_p [transistor pfet_01v8 0.42 0.15] \
    precharge [transistor pfet_01v8 0.42 0.15]]

draw_bitcell $devices
draw_column
gds write $gds
quit -noprompt
