source [file join [file dirname [info script]] shapes.tcl]
set gds [open_layout wordline_driver]

set width 8.7
set height 4.22

# rows and input levels
# The inputs land above the nand pmos on three levels 0.54 apart, so that the poly pads of
# neighbouring gates keep their spacing.
set vss_line 0.9
set vddp_line 2.36
set read_inverter_row 3.03
set write_inverter_row 2.76
set read_select_level 2.89
set select_b_level 3.43
set select_a_level 3.97

# gate columns
set read_select_b 1.23
set read_select 1.67
set read_inverter 2.67
set write_select_a 3.67
set write_select_b 4.11
set write_pulse 4.55
set write_inverter 5.75
set write_finger 6.19
set clamp_read 7.44
set clamp_write 7.88

# metal2 tracks
set write_pulse_track $write_pulse
set vddp_track 5.03
set vss_track [expr {$write_inverter - 0.22}]
set clamp_track [expr {$clamp_read + 0.22}]
set tap 0.45

proc column {x bottom top} {
    rectangle poly [expr {$x - 0.075}] $bottom [expr {$x + 0.075}] $top
}

proc strap {x bottom top} {
    rectangle li [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
}

proc contact {x y} {
    square mcon $x $y 0.17
}

# input gate contact from metal2 down to poly
proc gate_input {x y} {
    poly_contact $x $y vertical
    rectangle li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    landing $x $y
}

set devices [dict create \
    read_nand_n [transistor nfet_01v8 0.64 0.15] \
    write_nand_n [transistor nfet_01v8 0.84 0.15] \
    write_inverter_n [transistor nfet_01v8 0.63 0.15] \
    clamp_n [transistor nfet_01v8 0.42 0.15] \
    nand_p [transistor pfet_01v8 0.42 0.15] \
    read_inverter_p [transistor pfet_01v8 1.5 0.15] \
    write_inverter_p [transistor pfet_01v8 1.0 0.15]]

load wordline_driver

# read nand and driver
place [dict get $devices read_nand_n] Mrn1 $read_select_b $vss_line
place [dict get $devices read_nand_n] Mrn2 $read_select $vss_line
place [dict get $devices nand_p] Mrp1 $read_select_b $vddp_line
place [dict get $devices nand_p] Mrp2 $read_select $vddp_line
place [dict get $devices read_nand_n] Mrdn $read_inverter $vss_line
place [dict get $devices read_inverter_p] Mrdp $read_inverter $read_inverter_row

# write nand and driver; the driver is two fingers, to fit the row
place [dict get $devices write_nand_n] Mwn1 $write_select_a $vss_line
place [dict get $devices write_nand_n] Mwn2 $write_select_b $vss_line
place [dict get $devices write_nand_n] Mwn3 $write_pulse $vss_line
place [dict get $devices nand_p] Mwp1 $write_select_a $vddp_line
place [dict get $devices nand_p] Mwp2 $write_select_b $vddp_line
place [dict get $devices nand_p] Mwp3 $write_pulse $vddp_line
place [dict get $devices write_inverter_n] Mwdn0 $write_inverter $vss_line
place [dict get $devices write_inverter_n] Mwdn1 $write_finger $vss_line
place [dict get $devices write_inverter_p] Mwdp0 $write_inverter $write_inverter_row
place [dict get $devices write_inverter_p] Mwdp1 $write_finger $write_inverter_row

# clamps
place [dict get $devices clamp_n] Mrcl $clamp_read $vss_line
place [dict get $devices clamp_n] Mwcl $clamp_write $vss_line

# well and taps
rectangle nwell 0.125 1.84 [expr {$write_finger + 0.545}] 4.1
rectangle nsubdiff [expr {$tap - 0.145}] [expr {$vddp_line - 0.205}] [expr {$tap + 0.145}] [expr {$vddp_line + 0.205}]
square nsubdiffcont $tap $vddp_line 0.17
strap $tap [expr {$vddp_line - 0.175}] [expr {$vddp_line + 0.175}]
rectangle psubdiff [expr {$tap - 0.145}] [expr {$vss_line - 0.205}] [expr {$tap + 0.145}] [expr {$vss_line + 0.205}]
square psubdiffcont $tap $vss_line 0.17
strap $tap [expr {$vss_line - 0.175}] [expr {$vss_line + 0.175}]

# driver and clamp gate columns
column $read_inverter 1.3 2.2
column $write_inverter 1.3 2.2
column $write_finger 1.3 2.2
rectangle poly [expr {$write_inverter - 0.075}] 1.345 [expr {$write_finger + 0.075}] 1.495
column $clamp_read 1.2 2.2
column $clamp_write 1.2 2.2

# vss
rectangle metal1 [expr {$tap - 0.145}] [expr {$vss_line - 0.145}] [expr {$clamp_track + 0.145}] [expr {$vss_line + 0.145}]
foreach x [list $tap [expr {$read_select_b - 0.22}] [expr {$read_inverter - 0.22}] [expr {$write_select_a - 0.22}] \
        [expr {$write_finger + 0.22}] [expr {$clamp_read + 0.22}]] {
    contact $x $vss_line
}
landing $vss_track $vss_line
track $vss_track 0 $height

# vddp
rectangle metal1 [expr {$tap - 0.145}] [expr {$vddp_line - 0.17}] [expr {$write_finger + 0.365}] [expr {$vddp_line + 0.17}]
foreach x [list $tap [expr {$read_select_b - 0.22}] [expr {$read_select + 0.22}] [expr {$read_inverter - 0.22}] \
        [expr {$write_select_a - 0.22}] [expr {$write_select_b + 0.22}] $vss_track [expr {$write_finger + 0.22}]] {
    contact $x $vddp_line
}
via $vddp_track $vddp_line
track $vddp_track 0 $height

# rwl_b to the read driver gate
set node [expr {$read_select + 0.22}]
strap $node 0.56 1.835
strap [expr {$read_select_b + 0.22}] 1.665 2.59
set pad [expr {$read_inverter - 0.3}]
rectangle li [expr {$read_select_b + 0.135}] 1.665 [expr {$pad + 0.165}] 1.835
poly_contact $pad 1.75 vertical
rectangle poly [expr {$pad - 0.135}] 1.585 [expr {$read_inverter + 0.075}] 1.915

# wwl_b to the write driver gates
set node [expr {$write_pulse + 0.22}]
strap $node 0.46 2.59
strap [expr {$write_select_a + 0.22}] 1.665 2.59
set pad [expr {$write_inverter - 0.3}]
rectangle li [expr {$write_select_a + 0.135}] 1.665 [expr {$pad + 0.165}] 1.835
poly_contact $pad 1.75 vertical
rectangle poly [expr {$pad - 0.135}] 1.585 [expr {$write_inverter + 0.075}] 1.915

# rwl
set node [expr {$read_inverter + 0.22}]
strap $node 0.19 2.3
contact $node 0.275
set node [expr {$clamp_read - 0.22}]
strap $node 0.19 1.13
contact $node 0.275
rectangle metal1 [expr {$read_inverter + 0.075}] 0.16 $width 0.39

# wwl
set node [expr {$write_inverter + 0.22}]
strap $node 0.56 2.3
contact $node 1.655
set node [expr {$clamp_write + 0.22}]
strap $node 0.67 1.74
contact $node 1.655
rectangle metal1 [expr {$write_inverter + 0.075}] 1.54 $width 1.77

# clamp gates
rectangle poly [expr {$clamp_read - 0.075}] 2.065 [expr {$clamp_write + 0.075}] 2.335
square polycont $clamp_track 2.2 0.17
rectangle li [expr {$clamp_track - 0.165}] 2.115 [expr {$clamp_track + 0.165}] 2.285
landing $clamp_track 2.2
track $clamp_track 0 $height

# inputs
foreach {x level} [list $read_select_b $select_b_level $read_select $read_select_level \
        $write_select_a $select_a_level $write_select_b $select_b_level $write_pulse $read_select_level] {
    column $x 1.3 $level
    gate_input $x $level
}
rectangle metal2 0 [expr {$read_select_level - 0.07}] $read_select [expr {$read_select_level + 0.07}]
rectangle metal2 0 [expr {$select_b_level - 0.07}] $write_select_b [expr {$select_b_level + 0.07}]
rectangle metal2 0 [expr {$select_a_level - 0.07}] $write_select_a [expr {$select_a_level + 0.07}]
track $write_pulse_track 0 $height

# ports
port_label read_select 1 metal2 0.1 $read_select_level
port_label select_a 2 metal2 0.1 $select_a_level
port_label select_b 3 metal2 0.1 $select_b_level
port_label write_pulse 4 metal2 $write_pulse_track 0.1
port_label clamp 5 metal2 $clamp_track 0.1
port_label rwl 6 metal1 [expr {$width - 0.15}] 0.275
port_label wwl 7 metal1 [expr {$width - 0.15}] 1.655
port_label vddp 8 metal2 $vddp_track 0.1
port_label vss 9 metal2 $vss_track 0.1

gds write $gds
quit -noprompt
