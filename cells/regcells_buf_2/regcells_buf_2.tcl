# regcells_buf_2 layout

source [file join [file dirname [info script]] .. .. tech template.tcl]

regcells::begin regcells_buf_2 5
regcells::frame

# Devices
# The input stage shares its rail contact with the first output finger.
set nmos [regcells::chain n 0.455 {{contact AB} {gate A 0.89} {contact VSS} {gate AB 0.89} {contact X}
    {gate AB 0.89} {contact VSS}}]
set pmos [regcells::chain p 0.455 {{contact AB} {gate A 1.19} {contact VDD} {gate AB 1.19} {contact X}
    {gate AB 1.19} {contact VDD}}]

# Join each NMOS gate to the PMOS gate above it
foreach gate [dict get $nmos gates] {
    lassign $gate - x length width
    regcells::rect poly $x [expr {$regcells::nmos_bottom + $width}] [expr {$x + $length}] 1.87
}

# Rails
# The VSS contacts beside the input gate stop low to keep their Metal1 clear of the AB gate contact.
regcells::diff_contact ndiffc 1.035 0.43 1.11
regcells::rect metal1 1.035 0 1.195 1.16
regcells::diff_contact ndiffc 2.055 0.43 1.18
regcells::rect metal1 2.055 0 2.215 1.23
foreach x {1.035 2.055} {
    regcells::diff_contact pdiffc $x 1.94 2.99
    regcells::rect metal1 $x 1.89 [expr {$x + 0.16}] 3.36
}

# Input gate contact and pin
# The A poly runs left under the AB wire to a contact at the cell edge.
regcells::rect poly 0.09 1.32 0.925 1.62
regcells::poly_contact 0.24 1.47
regcells::pin A input 0.125 1.26 0.345 1.68

# Input stage drain to the output gates
regcells::diff_contact ndiffc 0.525 0.45 1.18
regcells::diff_contact pdiffc 0.525 1.94 2.91
regcells::rect metal1 0.525 0.40 0.685 2.96
regcells::rect poly 1.105 1.32 1.945 1.62
regcells::poly_contact 1.255 1.47
regcells::rect metal1 0.525 1.39 1.335 1.55
regcells::rect metal1 1.175 1.34 1.335 1.60

# Output drains and pin
regcells::diff_contact ndiffc 1.545 0.45 1.18
regcells::diff_contact pdiffc 1.545 1.94 2.91
regcells::pin X output 1.545 0.40 1.79 2.96

regcells::finish CORE {A X VDD VSS}
quit -noprompt
