# regcells_inv_1 layout

source [file join [file dirname [info script]] .. .. tech template.tcl]

regcells::begin regcells_inv_1 3
regcells::frame

# Devices
set gate_x 0.655
set length 0.13
regcells::ndiff 0.315 0.45 1.125 1.19
regcells::gate nmos $gate_x $length 0.45 1.19
regcells::pdiff 0.315 1.94 1.125 3.06
regcells::gate pmos $gate_x $length 1.94 3.06

# Sources to the rails
regcells::diff_contact ndiffc 0.385 0.52 1.02
regcells::rect metal1 0.385 0 0.545 1.07
regcells::diff_contact pdiffc 0.385 2.01 2.99
regcells::rect metal1 0.385 1.96 0.545 3.36

# Gate contact and input pin
regcells::rect poly $gate_x 1.19 [expr {$gate_x + $length}] 1.94
regcells::rect poly 0.33 1.32 0.785 1.62
regcells::poly_contact 0.48 1.47
regcells::pin A input 0.095 1.36 0.61 1.58

# Drains and output pin
regcells::diff_contact ndiffc 0.895 0.52 1.12
regcells::diff_contact pdiffc 0.895 2.01 2.91
regcells::pin Y output 0.895 0.47 1.31 2.96

regcells::finish CORE {A Y VDD VSS}
quit -noprompt
