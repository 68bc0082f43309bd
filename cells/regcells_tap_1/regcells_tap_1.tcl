# regcells_tap_1 layout

source [file join [file dirname [info script]] .. .. tech template.tcl]

regcells::begin regcells_tap_1 2
regcells::frame 0

# Draw both ties
regcells::substrate_tie 0.23 0.73
regcells::nwell_tie 0.29 0.67 0.33

regcells::finish "CORE WELLTAP" {VDD VSS}
quit -noprompt
