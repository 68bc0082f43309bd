# regcells_fill_4 layout

source [file join [file dirname [info script]] .. .. tech template.tcl]
regcells::fill regcells_fill_4 4
quit -noprompt
