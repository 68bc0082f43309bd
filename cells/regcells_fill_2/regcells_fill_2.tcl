# regcells_fill_2 layout

source [file join [file dirname [info script]] .. .. tech template.tcl]
regcells::fill regcells_fill_2 2
quit -noprompt
