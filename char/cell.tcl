# Cell descriptions

namespace eval cell {
    variable kinds {combinational sequential tap filler}
    variable physical {tap filler}
}

# Read cells/CELL/CELL.char.tcl in a safe interpreter
proc cell::load {folder name} {
    set path [file join $folder $name $name.char.tcl]
    if {![file readable $path]} {
        error "$name has no description $path"
    }
    set fh [open $path]
    set script [read $fh]
    close $fh

    variable current [dict create name $name path $path kind "" area "" size {} footprint "" pins {} arcs {} ff {}]
    set child [interp create -safe]
    foreach command {kind area size footprint pin ff arc} {
        interp alias $child $command {} cell::Command$command
    }
    set failed [catch {$child eval $script} message]
    interp delete $child
    if {$failed} {
        error "$path: $message"
    }
    if {[catch {Check $current} message]} {
        error "$path: $message"
    }
    return $current
}

proc cell::Commandkind {kind} {
    variable current
    variable kinds
    if {$kind ni $kinds} {
        error "kind is one of: [join $kinds {, }]"
    }
    dict set current kind $kind
}

proc cell::Commandarea {value} {
    variable current
    if {![string is double -strict $value] || $value <= 0} {
        error "area \"$value\" is no positive number"
    }
    dict set current area $value
}

proc cell::Commandsize {width height} {
    variable current
    foreach value [list $width $height] {
        if {![string is double -strict $value] || $value <= 0} {
            error "size \"$value\" is no positive number"
        }
    }
    dict set current size [list $width $height]
}

proc cell::Commandfootprint {name} {
    variable current
    dict set current footprint $name
}

proc cell::Commandpin {name direction args} {
    variable current
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name] || $name in {VDD VSS}} {
        error "pin name \"$name\" is not allowed"
    }
    if {[dict exists $current pins $name]} {
        error "pin $name is given twice"
    }
    if {$direction ni {input output}} {
        error "pin $name: direction is input or output"
    }
    set pin [dict create direction $direction]
    foreach {option value} $args {
        switch -- $option {
            -function {
                function::compile $value
                dict set pin function $value
            }
            -max_capacitance {
                if {![string is double -strict $value] || $value <= 0} {
                    error "pin $name: -max_capacitance \"$value\" is no positive number"
                }
                dict set pin max_capacitance $value
            }
            -max_transition {
                if {$direction ne "input"} {
                    error "pin $name: -max_transition is for inputs"
                }
                if {[catch {library::axis $value} message]} {
                    error "pin $name: $message"
                }
                dict set pin max_transition $value
            }
            default {
                error "pin $name: unknown option \"$option\""
            }
        }
    }
    dict set current pins $name $pin
}

# The storage of a flip-flop, as in Liberty's ff group
proc cell::Commandff {state inverted args} {
    variable current
    if {[dict size [dict get $current ff]]} {
        error "ff is given twice"
    }
    foreach name [list $state $inverted] {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "ff: \"$name\" is no name"
        }
    }
    set group [dict create state $state inverted $inverted]
    foreach {option value} $args {
        switch -- $option {
            -next_state - -clocked_on - -clear {
                function::compile $value
                dict set group [string range $option 1 end] $value
            }
            default {
                error "ff: unknown option \"$option\""
            }
        }
    }
    foreach key {next_state clocked_on} {
        if {![dict exists $group $key]} {
            error "ff: -$key is missing"
        }
    }
    dict set current ff $group
}

proc cell::Commandarc {kind args} {
    variable current
    if {[llength $args] % 2} {
        error "arc $kind: options come in pairs"
    }
    set arc [dict create kind $kind]
    foreach {option value} $args {
        if {![regexp {^-([a-z_]+)$} $option -> key]} {
            error "arc $kind: \"$option\" is no option"
        }
        dict set arc $key $value
    }
    dict lappend current arcs $arc
}

proc cell::Check {description} {
    variable physical
    dict with description {}
    if {$kind eq ""} {
        error "no kind"
    }
    if {$area eq ""} {
        error "no area"
    }
    if {[llength $size]} {
        lassign $size width height
        if {abs($width * $height - $area) > 1e-4} {
            error "area $area is not $width x $height"
        }
    }
    if {$kind in $physical} {
        if {[dict size $pins] || [llength $arcs]} {
            error "a $kind cell has no signal pins and no arcs"
        }
        return
    }

    set inputs [inputs $description]
    set outputs [outputs $description]
    if {![llength $inputs] || ![llength $outputs]} {
        error "a $kind cell needs an input and an output"
    }

    # Outputs of a flip-flop read its state, those of other cells their inputs
    set readable $inputs
    if {$kind eq "sequential"} {
        if {![dict size $ff]} {
            error "a sequential cell needs an ff"
        }
        flop::check $description
        set readable [list [dict get $ff state] [dict get $ff inverted]]
    } elseif {[dict size $ff]} {
        error "a $kind cell has no ff"
    }
    foreach output $outputs {
        if {![dict exists $pins $output function]} {
            error "output $output has no function"
        }
        foreach name [function::names [dict get $pins $output function]] {
            if {$name ni $readable} {
                error "the function of $output reads $name, which is [expr {$kind eq "sequential" ? "no state of the ff" : "no input"}]"
            }
        }
    }
    if {![llength $arcs]} {
        error "a $kind cell needs arcs"
    }
    foreach arc $arcs {
        if {![file readable [arcs::path [dict get $arc kind]]]} {
            error "arc kind [dict get $arc kind] is unknown"
        }
    }
}

proc cell::physical {description} {
    variable physical
    return [expr {[dict get $description kind] in $physical}]
}

proc cell::inputs {description} {
    set found {}
    dict for {name pin} [dict get $description pins] {
        if {[dict get $pin direction] eq "input"} {
            lappend found $name
        }
    }
    return $found
}

proc cell::outputs {description} {
    set found {}
    dict for {name pin} [dict get $description pins] {
        if {[dict get $pin direction] eq "output"} {
            lappend found $name
        }
    }
    return $found
}

# Subckt ports are the signal pins in their given order, then the supplies
proc cell::ports {description} {
    return [list {*}[dict keys [dict get $description pins]] VDD VSS]
}

# Read the ports of the cell's .subckt and check them against the description
proc cell::netlist {description folder} {
    set name [dict get $description name]
    set path [file join $folder $name.spice]
    if {![file readable $path]} {
        error "$name has no netlist $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set text [regsub -all {\n\+} $text " "]
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+[string map {. \\.} $name]\\s+(.*)$" $text -> ports]} {
        error "$path has no .subckt $name"
    }
    set ports [regexp -all -inline {\S+} $ports]
    set expected [ports $description]
    if {[string toupper $ports] ne [string toupper $expected]} {
        error "$path: .subckt $name has ports \"$ports\", the description gives \"$expected\""
    }
    return $path
}

# Nets inside the cell's subckt, from the node fields of its device lines.
# Only the devices of a cell netlist are known: MOS, subckt instances and
# two-terminal R, C, L and D.
proc cell::nets {description path} {
    set name [dict get $description name]
    set fh [open $path]
    set text [read $fh]
    close $fh
    set text [regsub -all {\n\+} $text " "]
    set ports [lmap port [list {*}[ports $description] 0] {string tolower $port}]
    set inside 0
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [regsub {[;$].*} $line ""]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $name]
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || $first eq "" || [string match {[*.]*} $first]} {
            continue
        }
        set fields [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
        switch -- [string index $first 0] {
            m {set nodes [lrange $fields 0 3]}
            x {set nodes [lrange $fields 0 end-1]}
            r - c - l - d {set nodes [lrange $fields 0 1]}
            default {error "$path: cannot read the nodes of \"[string trim $line]\""}
        }
        foreach node $nodes {
            set node [string tolower $node]
            if {$node ni $found && $node ni $ports} {
                lappend found $node
            }
        }
    }
    return $found
}
