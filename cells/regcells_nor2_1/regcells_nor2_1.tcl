# regcells_nor2_1 layout

source [file join [file dirname [info script]] .. .. tech template.tcl]

regcells::begin regcells_nor2_1 4
regcells::frame

# Devices
# B sits at the Y end of the PMOS stack, as in the kit cell.
set nmos [regcells::chain n 0.30 {{contact VSS} {gate A 0.74} {contact Y} {gate B 0.74} {contact VSS}}]
set pmos [regcells::chain p 0.30 {{contact VDD} {gate A 1.19} {gap 0.38} {gate B 1.19} {contact Y}}]

# Join each NMOS gate to the PMOS gate above it
foreach gate [dict get $nmos gates] {
    lassign $gate - x length width
    regcells::rect poly $x [expr {$regcells::nmos_bottom + $width}] [expr {$x + $length}] 1.87
}

# Rails
regcells::diff_contact ndiffc 0.37 0.43 0.99
regcells::rect metal1 0.37 0 0.53 1.04
regcells::diff_contact ndiffc 1.39 0.43 0.99
regcells::rect metal1 1.39 0 1.55 1.04
regcells::diff_contact pdiffc 0.37 1.94 2.99
regcells::rect metal1 0.37 1.89 0.53 3.36

# Gate contacts and input pins
regcells::rect poly 0.15 1.32 0.77 1.62
regcells::poly_contact 0.30 1.47
regcells::pin A input 0.09 1.34 0.45 1.60
regcells::rect poly 1.15 1.32 1.77 1.62
regcells::poly_contact 1.62 1.47
regcells::pin B input 1.48 1.34 1.83 1.60

# Drains and output pin
regcells::diff_contact ndiffc 0.88 0.45 0.99
regcells::rect metal1 0.88 0.40 1.04 2.00
regcells::diff_contact pdiffc 1.39 1.94 2.91
regcells::rect metal1 1.39 1.78 1.55 2.96
regcells::pin Y output 0.88 1.78 1.55 2.00

regcells::finish CORE {A B Y VDD VSS}
quit -noprompt
