# regcells_tap_1 layout

source [file join [file dirname [info script]] .. .. tech template.tcl]
set out_dir [expr {[info exists env(REGCELLS_BUILD)] ? $env(REGCELLS_BUILD) : "build"}]

regcells::begin regcells_tap_1 2
regcells::frame 0

# Ties under both rails
regcells::substrate_tie 0.23 0.73
regcells::nwell_tie 0.29 0.67 0.33

regcells::finish "CORE WELLTAP" {VDD VSS} $out_dir
quit -noprompt
