# regcells_fill_2 layout

source [file join [file dirname [info script]] .. .. tech template.tcl]
set out_dir [expr {[info exists env(REGCELLS_BUILD)] ? $env(REGCELLS_BUILD) : "build"}]

regcells::begin regcells_fill_2 2
regcells::frame

regcells::finish "CORE SPACER" {VDD VSS} $out_dir
quit -noprompt
