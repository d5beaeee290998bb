source [file join [file dirname [info script]] shapes.tcl]
set gds [open_layout data_out]

set width 2.6

proc rail {y {short 0}} {
    global width
    set inset [expr {$short ? 0.07 : 0}]
    rectangle metal1 $inset [expr {$y - 0.14}] [expr {$width - $inset}] [expr {$y + 0.14}]
}

load data_out
set devices [dict create \
    n042 [transistor nfet_01v8 0.42 0.15] \
    n060 [transistor nfet_01v8 0.6 0.15] \
    p042 [transistor pfet_01v8 0.42 0.15] \
    p084 [transistor pfet_01v8 0.84 0.15] \
    p126 [transistor pfet_01v8 1.26 0.15] \
    pwide [transistor pfet_01v8 1.68 0.25]]
load data_out

proc device {kind name x y} {
    place [dict get $::devices $kind] $name $x $y
}

# bit_b inverter, input from the bit track
poly_line 0.84 -1.01 -0.6
gate_pad 0.84 -0.6 horizontal
mcon 0.84 -0.6
rectangle metal1 0.68 -0.77 1.66 -0.43
via 1.5 -0.6
device p084 XM13 0.84 -1.43
landing 0.62 -1.43
li_line 1.06 -1.88 -1.43

# vddp
rail -1.88
ntap 2.2 -1.88
foreach x {0.18 1.06 2.2} {
    mcon $x -1.88
}
li_line 0.18 -2.57 -1.88
# The generator's well of the pfet at x 0.40 reaches 0.145 past the left edge, so the drawn well does too.
rectangle nwell -0.145 -3.2 $width -0.7

# latch
device p042 XM15 0.4 -2.57
device p042 XM16 0.84 -2.57
device p042 XM17 1.28 -2.57
device p042 XM12 1.72 -2.57
device n042 XM19 0.4 -5.2
device n042 XM18 0.84 -5.2
device n042 XM11 1.28 -5.2
device n042 XM25 1.72 -5.2
landing 1.5 -2.57
landing 1.94 -2.57
track 1.94 -5.76 0

# clamp above sample_b above sample; the clamp device of read_data reaches over around its own gate
rail -3.1 1
rail -3.64
rail -4.18
poly_line 0.84 -3.1 -2.78
gate_pad 0.84 -3.1 horizontal
poly_line 1.72 -3.64 -2.78
gate_pad 1.76 -3.64 vertical
poly_line 0.84 -4.99 -3.64
gate_pad 0.84 -3.64 vertical
rectangle poly 1.645 -4.165 2.275 -4.015
poly_line 1.72 -4.99 -4.09
rectangle poly 2.125 -4.165 2.275 -3.1
gate_pad 2.2 -3.1 horizontal
poly_line 1.28 -4.99 -2.78
gate_pad 1.28 -4.18 vertical
foreach {x y} {0.84 -3.1 2.2 -3.1 0.84 -3.64 1.76 -3.64 1.28 -4.18} {
    mcon $x $y
}
poly_line 0.4 -4.99 -2.78
gate_pad 0.4 -4.63 vertical
mcon 0.4 -4.63
rectangle metal1 0.255 -4.8 0.75 -4.46
via 0.62 -4.63
via 1.06 -3.1

# read_data and bit below the latch
li_line 1.5 -5.76 -5.2
mcon 1.5 -5.76
rectangle metal1 1.355 -5.89 2.1 -5.63
via 1.94 -5.76
li_line 1.06 -6.16 -5.2
mcon 1.06 -6.16
rectangle metal1 0.915 -6.29 1.66 -6.03
via 1.5 -6.16

# vss
rail -6.58
li_line 0.18 -6.58 -5.2
li_line 1.94 -7.05 -5.2
li_line 1.06 -7.05 -6.58
foreach x {0.18 1.06 1.94} {
    mcon $x -6.58
}

# bit_b pull-down and the clamp of bit
device n060 XM14 0.84 -7.05
device n042 XM20 2.16 -7.05
landing 0.62 -7.05
mcon 2.38 -7.05
rectangle metal1 1.37 -7.22 2.525 -6.88
via 1.5 -7.05
poly_line 0.84 -7.71 -7.35
gate_pad 0.8 -7.71 vertical
mcon 0.8 -7.71
rectangle metal1 0.655 -7.84 1.66 -7.58
via 1.5 -7.71
track 1.5 -7.71 -0.6
poly_line 2.16 -8.11 -7.26
gate_pad 2.16 -8.11 vertical
mcon 2.16 -8.11
rectangle metal1 0.9 -8.24 2.305 -7.98
via 1.06 -8.11

# isolation nor on vdd, in a well of its own
poly_line 1.72 -9.5 -8.66
gate_pad 1.72 -8.66 vertical
mcon 1.72 -8.66
rectangle metal1 0.46 -8.79 1.865 -8.53
via 0.62 -8.66
rectangle poly 0.535 -9.29 0.805 -9.06
gate_pad 0.67 -9.06 vertical
mcon 0.67 -9.06
rectangle metal1 0.51 -9.19 1.22 -8.93
via 1.06 -9.06
device pwide XM21 0.67 -10.26
device p126 XM22 1.72 -10.26
li_bar -10.26 0.855 1.585
landing 1.94 -10.26
rectangle nwell 0 -11.79 $width -9.05
rail -11.4
ntap 2.2 -11.4
li_line 0.4 -11.4 -10.26
foreach x {0.4 2.2} {
    mcon $x -11.4
}

# q pull-downs
poly_line 1.72 -12.57 -11.81
gate_pad 1.76 -11.81 vertical
mcon 1.76 -11.81
rectangle metal1 0.46 -11.94 1.905 -11.68
via 0.62 -11.81
track 0.62 -11.81 -1.43
poly_line 1.28 -12.57 -12.21
gate_pad 1.24 -12.21 vertical
mcon 1.24 -12.21
rectangle metal1 0.9 -12.34 1.385 -12.08
via 1.06 -12.21
track 1.06 -12.21 -3.1
device n042 XM24 1.28 -12.78
device n042 XM23 1.72 -12.78
li_line 1.06 -13.34 -12.78
li_line 1.94 -13.34 -12.78
foreach x {1.06 1.94} {
    mcon $x -13.34
}
rectangle metal1 0.915 -13.47 2.1 -13.21
via 1.94 -13.34
set bottom -14.25
track 1.94 $bottom -10.26

# vss at the bottom edge
rail -13.78
ptap 2.38 -13.78
li_line 1.5 -13.78 -12.78
foreach x {1.5 2.38} {
    mcon $x -13.78
}
track 0.2 -13.78 -6.58
via 0.2 -6.58
via 0.2 -13.78

# ports
port_label read_data 1 metal2 1.94 -0.1
port_label sample 2 metal1 0.3 -4.18
port_label sample_b 3 metal1 0.3 -3.64
port_label clamp 4 metal1 0.3 -3.1
port_label q 5 metal2 1.94 [expr {$bottom + 0.1}]
port_label vddp 6 metal1 0.3 -1.88
port_label vdd 7 metal1 0.3 -11.4
port_label vss 8 metal1 0.3 -6.58

gds write $gds
quit -noprompt
