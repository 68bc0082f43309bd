# regcells_fill_1 layout

source [file join [file dirname [info script]] .. .. tech template.tcl]
regcells::fill regcells_fill_1 1
quit -noprompt
