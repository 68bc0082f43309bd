# regcells_wel_2 layout

source [file join [file dirname [info script]] .. .. tech template.tcl]

regcells::begin regcells_wel_2 13
regcells::frame

# Place the clock inverter, input stack, feedback and X inverter
# The PMOS row has no device under the feedback clock, so it is drawn as two
# chains that meet at the X contact.
set places(core,n) [regcells::chain n 0.105 {{contact G} {gate GATE_N 0.55} {contact VSS} {gate D 0.89} {gap 0.35}
    {gate G 0.89} {contact X} {gate GATE_N 0.32} {gap 0.35} {gate Y 0.30} {contact VSS} {gate X 0.32} {contact Y}}]
set places(core,p) [regcells::chain p 0.105 {{contact G} {gate GATE_N 0.80} {contact VDD} {gate D 0.89} {gap 0.35}
    {gate GATE_N 0.89} {contact X}}]
set x_x_contact [lindex [dict get $places(core,n) contacts] 2 1]
set places(keeper,p) [regcells::chain p [expr {$x_x_contact - 0.07}] {{contact X} {gap 0.44} {gate Y 0.15}
    {contact VDD} {gate X 0.42} {contact Y}}]

# Place the output driver
set x_out [expr {[dict get $places(core,n) end] + 0.21}]
set places(out,n) [regcells::chain n $x_out {{contact VSS} {gate X 0.89} {contact Q} {gate X 0.89} {contact VSS}
    {gate X 0.89} {contact Q} {gate X 0.89} {contact VSS}}]
set places(out,p) [regcells::chain p $x_out {{contact VDD} {gate X 1.19} {contact Q} {gate X 1.19} {contact VDD}
    {gate X 1.19} {contact Q} {gate X 1.19} {contact VDD}}]

proc gate_info {name row index} {
    global places
    return [lindex [dict get $places($name,$row) gates] $index]
}

proc gate_x {name row index} {
    lassign [gate_info $name $row $index] - x length
    return [expr {$x + $length / 2.0}]
}

proc contact_x {name row index} {
    global places
    return [expr {[lindex [dict get $places($name,$row) contacts] $index 1] + 0.08}]
}

proc n_top {width} { return [expr {$regcells::nmos_bottom + $width}] }
proc p_bottom {width} { return [expr {$regcells::pmos_top - $width}] }

proc m1 {x0 y0 x1 y1} { regcells::rect metal1 $x0 $y0 $x1 $y1 }
proc m1h {y x0 x1} { regcells::wire metal1 $x0 $y $x1 $y }

# Join an NMOS gate and the PMOS gate above it
proc shared_stem {nname nindex pname pindex} {
    lassign [gate_info $nname n $nindex] - x length nwidth
    lassign [gate_info $pname p $pindex] - - - pwidth
    regcells::rect poly $x [n_top $nwidth] [expr {$x + $length}] [p_bottom $pwidth]
}

# Draw a gate contact with a Metal1 landing along y
proc gate_pad {x y} {
    regcells::poly_contact $x $y
    m1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
}

proc vss {x} { m1 [expr {$x - 0.08}] 0 [expr {$x + 0.08}] 0.66 }
proc vdd {x} { m1 [expr {$x - 0.08}] 2.70 [expr {$x + 0.08}] $regcells::row_height }
proc link {x} { m1 [expr {$x - 0.08}] 0.40 [expr {$x + 0.08}] 2.96 }

# Tie rail contacts
foreach key {core,n core,p keeper,p out,n out,p} {
    foreach contact [dict get $places($key) contacts] {
        lassign $contact net cx
        set x [expr {$cx + 0.08}]
        if {$net eq "VSS"} { vss $x }
        if {$net eq "VDD"} { vdd $x }
    }
}

# Strap G and contact the clock inverter gate clear of the strap
set x_g [contact_x core n 0]
link $x_g
shared_stem core 0 core 0
set x_gn_pad [expr {[gate_x core n 0] + 0.10}]
gate_pad $x_gn_pad 1.95

# Contact the data gate and pin D
shared_stem core 1 core 1
set x_d [gate_x core n 1]
gate_pad $x_d 1.47
set x_d_track [regcells::m2_x 1]
regcells::pin D input [expr {$x_d_track - 0.145}] 1.365 [expr {$x_d + 0.08}] 1.575

# Split the input clock gate into G below and GATE_N above
# The GATE_N poly runs on under the X contact to the feedback clock gate.
lassign [gate_info core n 2] - x_clock
set x_clock_c [gate_x core n 2]
regcells::rect poly $x_clock [n_top 0.89] [expr {$x_clock + 0.13}] 1.62
regcells::rect poly $x_clock 1.80 [expr {$x_clock + 0.13}] [p_bottom 0.89]
gate_pad $x_clock_c 1.47
gate_pad $x_clock_c 1.95
lassign [gate_info core n 3] - x_feedback
regcells::rect poly $x_clock 1.80 [expr {$x_feedback + 0.13}] 1.93
regcells::rect poly $x_feedback [n_top 0.32] [expr {$x_feedback + 0.13}] 1.93

# Wire GATE_N and pin it
m1h 1.95 $x_gn_pad $x_clock_c
set x_gn_track [regcells::m2_x 1]
regcells::pin GATE_N input [expr {$x_gn_track - 0.145}] 1.87 [expr {$x_gn_track + 0.145}] 2.415

# Run G above the NMOS contacts
m1 [expr {$x_g - 0.08}] 0.84 [expr {$x_clock_c + 0.08}] 1.00
m1 [expr {$x_clock_c - 0.08}] 0.84 [expr {$x_clock_c + 0.08}] 1.60

# Contact the feedback and keeper gate
shared_stem core 4 keeper 0
set x_y_gate [gate_x core n 4]
gate_pad $x_y_gate 1.47

# Join the X inverter gate to the driver gates
shared_stem core 5 keeper 1
set x_xi [gate_x core n 5]
lassign [gate_info out n 3] - x_last
regcells::rect poly [lindex [gate_info core n 5] 1] 1.36 [expr {$x_last + 0.13}] 1.62
foreach index {0 1 2 3} {
    shared_stem out $index out $index
}

# Route X from the NMOS contact
set x_x [contact_x core n 2]
set x_rise [gate_x core n 3]
m1 [expr {$x_x - 0.08}] 0.40 [expr {$x_rise + 0.08}] 0.66
m1 [expr {$x_rise - 0.08}] 0.40 [expr {$x_rise + 0.08}] 1.00
m1 [expr {$x_rise - 0.08}] 0.84 [expr {$x_xi + 0.13}] 1.00
regcells::poly_contact $x_xi 0.92

# Route X from the PMOS contact to a second pad on the same gate
# X has no strap between its contacts, so that G and GATE_N can pass there.
m1 [expr {$x_x - 0.08}] 2.32 [expr {$x_x + 0.08}] 2.96
m1 [expr {$x_x - 0.08}] 2.32 [expr {$x_xi + 0.08}] 2.48
m1 [expr {$x_xi - 0.08}] 1.87 [expr {$x_xi + 0.08}] 2.48
regcells::poly_contact $x_xi 2.00

# Strap Y clear of the X pads and return it to the feedback gate
set x_y [contact_x core n 4]
set y_strap [expr {$x_xi + 0.39}]
m1 [expr {$x_y - 0.08}] 0.40 [expr {$y_strap + 0.08}] 0.66
m1 [expr {$x_y - 0.08}] 2.70 [expr {$y_strap + 0.08}] 2.96
m1 [expr {$y_strap - 0.08}] 0.40 [expr {$y_strap + 0.08}] 2.96
m1 [expr {$x_y_gate - 0.08}] 1.39 [expr {$y_strap + 0.08}] 1.55

# Strap and pin Q
foreach index {1 3} {
    link [contact_x out n $index]
}
set x_q [contact_x out n 1]
set x_q_track [expr {$regcells::m2_x0 + $regcells::m2_pitch * ceil(($x_q + 0.08 + 0.03 - $regcells::m2_x0) / $regcells::m2_pitch)}]
regcells::pin Q output [expr {$x_q - 0.08}] 1.365 [expr {$x_q_track + 0.145}] 1.575
m1 [expr {$x_q_track + 0.145}] 1.39 [expr {[contact_x out n 3] + 0.08}] 1.55

regcells::finish CORE {D GATE_N Q VDD VSS}
quit -noprompt
