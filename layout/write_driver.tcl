source [file join [file dirname [info script]] shapes.tcl]
set gds [open_layout write_driver]

set width 2.6
set wbl_track 0.62
set wblb_track 2.38
# The generator's well of a pfet at x 2.16 reaches 0.105 past the slice edge, so the drawn wells do too.
set well_right 2.705

# metal1 line 0.26 tall, ends past the contacts at either end
proc line {y left right} {
    rectangle metal1 [expr {$left - 0.16}] [expr {$y - 0.13}] [expr {$right + 0.16}] [expr {$y + 0.13}]
}

proc rail {y {short 0}} {
    global width
    set inset [expr {$short ? 0.07 : 0}]
    rectangle metal1 $inset [expr {$y - 0.14}] [expr {$width - $inset}] [expr {$y + 0.14}]
}

load write_driver
set devices [dict create \
    n042 [transistor nfet_01v8 0.42 0.15] \
    n126 [transistor nfet_01v8 1.26 0.15] \
    p042 [transistor pfet_01v8 0.42 0.15] \
    p084 [transistor pfet_01v8 0.84 0.15] \
    nlong [transistor nfet_01v8 0.42 0.5] \
    plong [transistor pfet_01v8 0.42 0.5]]
load write_driver

proc device {kind name x y} {
    place [dict get $::devices $kind] $name $x $y
}

# the lower bands are drawn from the centre of their first row
proc at {offset} {
    expr {$::base + $offset}
}

# restore and truncation holds
rail -0.4 1
gate_pad 0.84 -0.4 vertical
gate_pad 2.16 -0.4 vertical
mcon 0.84 -0.4
mcon 2.16 -0.4
poly_line 0.84 -0.88 -0.4
poly_line 2.16 -0.88 -0.4
device p042 XMht 0.84 -1.22
device p042 XMhb 2.16 -1.22
device p084 XMrt 0.84 -2.8
device p084 XMrb 2.16 -2.8
rectangle nwell 0 -3.6 $well_right -0.7

# vddp between the two rows
rail -1.905
ntap 1.5 -1.905
foreach x {1.06 1.5 1.94} {
    mcon $x -1.905
}
foreach x {0.62 1.06 1.94 2.38} {
    li_line $x -1.22 -2.8
}
landing $wbl_track -2.8
landing $wblb_track -2.8

# cross-coupled gates
poly_line 0.84 -3.58 -3.33
gate_pad 0.84 -3.58 horizontal
mcon 0.84 -3.58
line -3.58 0.84 $wblb_track
via $wblb_track -3.58
poly_line 2.16 -3.98 -3.33
gate_pad 2.16 -3.98 horizontal
mcon 2.16 -3.98
line -3.98 $wbl_track 2.16
via $wbl_track -3.98

# pull-downs
rail -4.52
foreach x {0.84 2.16} {
    poly_line $x -4.52 -4.78
    gate_pad $x -4.52 horizontal
    mcon $x -4.52
}
device n126 XMpt2 0.84 -5.43
device n126 XMpt1 1.28 -5.43
device n126 XMpb1 1.72 -5.43
device n126 XMpb2 2.16 -5.43
landing $wbl_track -5.43
landing $wblb_track -5.43
track $wbl_track -5.43 0
track $wblb_track -5.43 0
poly_line 1.28 -6.57 -6.08
poly_line 1.72 -6.57 -6.08
gate_pad 1.15 -6.57 vertical
gate_pad 1.85 -6.57 vertical

# vss and substrate taps
rail -6.535
ptap 0.62 -6.535
ptap 2.38 -6.535
li_line 1.5 -7.29 -5.43
foreach x {0.62 1.5 2.38} {
    mcon $x -6.535
}
li_line 0.62 -7.29 -6.535
li_line 2.38 -7.29 -6.535

# nor gates
device n042 XMgtn1 0.84 -7.29
device n042 XMgtn2 1.28 -7.29
device n042 XMgbn2 1.72 -7.29
device n042 XMgbn1 2.16 -7.29
device p084 XMgtp1 0.84 -8.6
device p084 XMgtp2 1.28 -8.6
device p084 XMgbp2 1.72 -8.6
device p084 XMgbp1 2.16 -8.6
foreach x {0.84 1.28 1.72 2.16} {
    poly_line $x -8.25 -7.55
}
li_line 1.06 -7.79 -6.57
li_line 1.94 -7.79 -6.57
li_line 0.62 -8.6 -7.79
li_line 2.38 -8.6 -7.79
li_bar -7.79 0.535 1.145
li_bar -7.79 1.855 2.465
rectangle poly 1.205 -7.955 1.795 -7.625
gate_pad 1.5 -7.79 horizontal
mcon 1.5 -7.79
rail -7.79 1

# coded and coded_b inverters, with stored_buffered beside them
poly_line 0.84 -9.35 -9.15
gate_pad 0.84 -9.35 horizontal
mcon 0.84 -9.35
line -9.35 0.84 2.38
mcon 2.38 -9.35
rail -9.76
ntap 1.5 -9.76
li_line 1.5 -9.76 -8.6
mcon 1.5 -9.76

set base -10.45
device p042 XMbp 0.84 [at 0]
device p042 XMcip 2.16 [at 0]
device n042 XMbn 0.84 [at -1.09]
device n042 XMcin 2.16 [at -1.09]
li_line 0.62 [at 0] -9.76
li_line 1.94 [at 0] -9.76
mcon 0.62 -9.76
mcon 1.94 -9.76
li_line 2.38 [at -1.09] -9.35
li_line 1.06 [at -2.52] [at 0]
poly_line 0.84 [at -1.09] [at 0]
poly_line 2.16 [at -1.66] -9.15
rectangle nwell 0 [at -0.53] $well_right -7.86
set stored_b_pad [at -0.53]
gate_pad 0.62 $stored_b_pad horizontal
rectangle poly 0.62 [at -0.695] 0.915 [at -0.365]
landing 0.62 $stored_b_pad
set coded_b_pad [at -1.66]
gate_pad 2.30 $coded_b_pad vertical
mcon 2.30 $coded_b_pad
rectangle metal1 2.17 [at -1.83] 2.54 [at -1.49]
via 2.38 $coded_b_pad

# vss under the inverters
set vss_coding [at -2.11]
rail $vss_coding
ptap 0.2 $vss_coding
li_line 0.62 $vss_coding [at -1.09]
li_line 1.94 $vss_coding [at -1.09]
foreach x {0.2 0.62 1.94} {
    mcon $x $vss_coding
}

# coding transmission gates
set base -13.82
device n042 XMcnn 1.72 [at 0]
device n042 XMcpn 2.16 [at 0]
device p042 XMcnp 0.84 [at -1.64]
device p042 XMcpp 1.28 [at -1.64]
li_bar [at 0.85] 0.975 1.585
li_line 1.5 [at 0] [at 0.85]
landing 1.5 [at 0]
li_line 1.94 [at 0] [at 0.85]
mcon 1.94 [at 0.85]
rectangle metal1 1.795 [at 0.72] 2.54 [at 0.98]
via 2.38 [at 0.85]
li_line 2.38 [at 0] [at 0.45]
mcon 2.38 [at 0.45]
rectangle metal1 0.46 [at 0.32] 2.525 [at 0.58]
via 0.62 [at 0.45]

# invert above invert_b, each gate reaching its own rail
set invert [at -0.57]
set invert_b [at -1.11]
rail $invert 1
rail $invert_b 1
poly_line 1.72 $invert [at -0.21]
gate_pad 1.72 $invert vertical
poly_line 2.16 $invert_b [at -0.21]
gate_pad 2.16 $invert_b horizontal
poly_line 1.28 [at -1.43] $invert
gate_pad 1.23 $invert vertical
poly_line 0.84 [at -1.43] $invert_b
gate_pad 0.84 $invert_b horizontal
foreach {x y} [list 1.72 $invert 1.23 $invert 2.16 $invert_b 0.84 $invert_b] {
    mcon $x $y
}

# transmission gate outputs
li_line 0.62 [at -2.2] [at -1.64]
mcon 0.62 [at -2.2]
rectangle metal1 0.475 [at -2.33] 1.66 [at -2.07]
via 1.5 [at -2.2]
li_line 1.5 [at -2.6] [at -1.64]
mcon 1.5 [at -2.6]
rectangle metal1 0.46 [at -2.73] 1.645 [at -2.47]
via 0.62 [at -2.6]
li_line 1.06 [at -3] [at -1.64]
mcon 1.06 [at -3]
rectangle metal1 0.915 [at -3.13] 2.54 [at -2.87]
via 2.38 [at -3]
track 1.5 [at -2.2] [at 0]
track 2.38 [at -3] $coded_b_pad
set nwell_latch [at -0.85]

# latch
set base -18.09
set vddp_latch [at 0.86]
rail $vddp_latch
ntap 0.62 $vddp_latch
mcon 0.62 $vddp_latch
li_line 0.62 [at 0] $vddp_latch
device p042 XMfp1 0.84 [at 0]
device p042 XMfp2 1.28 [at 0]
device p042 XMtp 1.72 [at 0]
device n042 XMfn1 0.84 [at -2.18]
device n042 XMfn2 1.28 [at -2.18]
device n042 XMtn 1.72 [at -2.18]
rectangle nwell 0 [at -0.6] $well_right $nwell_latch
li_line 1.94 [at 0] [at 0.44]
mcon 1.94 [at 0.44]
rectangle metal1 1.795 [at 0.31] 2.54 [at 0.57]
via 2.38 [at 0.44]
landing 1.5 [at 0]
landing 1.5 [at -2.18]

# data_gate above data_gate_b; the data_gate pass gate reaches over around its own gate
set data_gate [at -0.53]
set data_gate_b [at -1.07]
rail $data_gate 1
rail $data_gate_b 1
poly_line 1.28 $data_gate [at -0.21]
gate_pad 1.28 $data_gate horizontal
poly_line 1.72 $data_gate_b [at -0.21]
gate_pad 1.76 $data_gate_b vertical
poly_line 1.28 [at -1.97] $data_gate_b
gate_pad 1.26 $data_gate_b vertical
rectangle poly 1.645 [at -1.595] 2.275 [at -1.445]
poly_line 1.72 [at -1.97] [at -1.52]
rectangle poly 2.125 [at -1.595] 2.275 $data_gate
gate_pad 2.2 $data_gate horizontal
foreach {x y} [list 1.28 $data_gate 2.2 $data_gate 1.26 $data_gate_b 1.76 $data_gate_b] {
    mcon $x $y
}
poly_line 0.84 [at -1.97] [at -0.21]
gate_pad 0.84 [at -1.61] vertical
mcon 0.84 [at -1.61]
rectangle metal1 0.46 [at -1.78] 0.985 [at -1.44]
via 0.62 [at -1.61]

# d_delayed to the nfet pass gate, and on to the pfet one over metal2
li_line 1.94 -25.62 [at -2.18]
mcon 1.94 [at -2.74]
rectangle metal1 1.795 [at -2.87] 2.54 [at -2.61]
via 2.38 [at -2.74]
track 2.38 [at -2.74] [at 0.44]

# vss under the latch
set vss_latch [at -3.18]
rail $vss_latch
ptap 2.38 $vss_latch
li_line 0.62 $vss_latch [at -2.18]
foreach x {0.62 1.06 2.38} {
    mcon $x $vss_latch
}

# stored_b inverter
set base -21.77
device n042 XMsn 0.84 [at 0]
device p084 XMsp 0.84 [at -1.3]
li_line 1.06 [at 0] $vss_latch
landing 0.62 [at 0]
landing 0.62 [at -1.3]
poly_line 0.84 [at -1.3] [at 0]
gate_pad 0.84 [at -0.49] horizontal
mcon 0.84 [at -0.49]
rectangle metal1 0.695 [at -0.66] 1.63 [at -0.32]
via 1.5 [at -0.49]
track 1.5 [at -0.49] -18.09
track 0.62 [at -1.3] $stored_b_pad
set nwell_delay [at -0.56]
set vddp_delay [at -2.07]
rail $vddp_delay
ntap 2.38 $vddp_delay
li_line 1.06 $vddp_delay [at -1.3]
foreach x {1.06 2.38} {
    mcon $x $vddp_delay
}

# input delay
set base -24.53
device plong XMi1p 0.755 [at 0]
device plong XMi2p 1.545 [at 0]
device nlong XMi1n 0.755 [at -1.09]
device nlong XMi2n 1.545 [at -1.09]
rectangle nwell 0 [at -0.53] $well_right $nwell_delay
li_line 1.15 [at 0] -23.07
li_line 0.36 [at -1.09] [at 0]
li_bar [at -0.53] 0.275 1.63
rectangle poly 0.505 [at -0.88] 1.005 [at -0.21]
rectangle poly 1.295 [at -0.88] 1.795 [at -0.21]
gate_pad 1.545 [at -0.53] vertical
rectangle poly 0.505 [at -1.845] 1.005 [at -1.3]
gate_pad 0.755 [at -1.68] vertical
mcon 0.755 [at -1.68]
rectangle metal1 0.46 [at -1.85] 0.9 [at -1.51]
via 0.62 [at -1.68]
set bottom [at -2.57]
track 0.62 $bottom [at -1.68]

# vss at the bottom edge
set vss_bottom [at -2.13]
rail $vss_bottom
ptap 2.38 $vss_bottom
li_line 1.15 $vss_bottom [at -1.09]
foreach x {1.15 2.38} {
    mcon $x $vss_bottom
}

# supply straps between the rails
track 0.2 $vss_bottom -6.535
foreach y [list -6.535 $vss_coding $vss_latch $vss_bottom] {
    via 0.2 $y
}
track 1.06 $vddp_delay -1.905
foreach y [list -1.905 -9.76 $vddp_latch $vddp_delay] {
    via 1.06 $y
}

# ports
port_label d 1 metal2 0.62 [expr {$bottom + 0.1}]
port_label invert 2 metal1 0.3 $invert
port_label invert_b 3 metal1 0.3 $invert_b
port_label truncate 4 metal1 0.3 -7.79
port_label truncate_b 5 metal1 0.3 -0.4
port_label data_gate 6 metal1 0.3 $data_gate
port_label data_gate_b 7 metal1 0.3 $data_gate_b
port_label write_pulse 8 metal1 0.3 -4.52
port_label wbl 9 metal2 $wbl_track -0.1
port_label wblb 10 metal2 $wblb_track -0.1
port_label vddp 11 metal1 0.3 -1.905
port_label vss 12 metal1 0.3 -6.535

gds write $gds
quit -noprompt
