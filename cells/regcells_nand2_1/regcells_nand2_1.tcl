# regcells_nand2_1 layout

source [file join [file dirname [info script]] .. .. tech template.tcl]

regcells::begin regcells_nand2_1 4
regcells::frame

# Devices
# B sits at the VSS end of the NMOS stack and A next to Y, as in the kit cell.
set nmos [regcells::chain n 0.30 {{contact VSS} {gate B 0.89} {gap 0.38} {gate A 0.89} {contact Y}}]
set pmos [regcells::chain p 0.30 {{contact Y} {gate B 1.19} {contact VDD} {gate A 1.19} {contact Y}}]

# Join each NMOS gate to the PMOS gate above it
foreach gate [dict get $nmos gates] {
    lassign $gate - x length width
    regcells::rect poly $x [expr {$regcells::nmos_bottom + $width}] [expr {$x + $length}] 1.94
}

# Rails
# The VSS contacts stop low to keep their Metal1 clear of the B pin.
regcells::diff_contact ndiffc 0.37 0.43 1.09
regcells::rect metal1 0.37 0 0.53 1.14
regcells::diff_contact pdiffc 0.88 2.19 2.99
regcells::rect metal1 0.88 2.14 1.04 3.36

# Gate contacts and input pins
regcells::rect poly 0.15 1.32 0.77 1.62
regcells::poly_contact 0.30 1.47
regcells::pin B input 0.095 1.325 0.435 1.615
regcells::rect poly 0.95 1.32 1.28 1.62
regcells::poly_contact 1.10 1.47
regcells::pin A input 0.615 1.325 1.20 1.615

# Drains and output pin
regcells::diff_contact ndiffc 1.39 0.45 1.18
regcells::diff_contact pdiffc 0.37 2.01 2.91
regcells::diff_contact pdiffc 1.39 2.01 2.91
regcells::rect metal1 0.37 1.795 0.53 2.96
regcells::rect metal1 0.37 1.795 1.55 1.955
regcells::pin Y output 1.39 0.40 1.79 2.96

regcells::finish CORE {A B Y VDD VSS}
quit -noprompt
