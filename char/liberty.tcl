# Liberty trees

# A tree node is one of:
#   {group TYPE NAMES BODY}   BODY is a list of nodes
#   {attr NAME VALUE}         written bare:   NAME : VALUE;
#   {string NAME VALUE}       written quoted: NAME : "VALUE";
#   {complex NAME VALUES}     written NAME (V1, V2); with each value as given
namespace eval liberty {}

proc liberty::number {value} {
    return [format %.6g $value]
}

proc liberty::quote {text} {
    return "\"$text\""
}

# A lookup table group, numbers as ns, pF, pJ
proc liberty::table {type template index1 index2 rows} {
    set body [list [list complex index_1 [list [quote [join [lmap value $index1 {number $value}] {, }]]]]]
    if {[llength $index2]} {
        lappend body [list complex index_2 [list [quote [join [lmap value $index2 {number $value}] {, }]]]]
    }
    set lines [lmap row $rows {quote [join [lmap value $row {number $value}] {, }]}]
    lappend body [list complex values $lines]
    return [list group $type [list $template] $body]
}

# Write a tree as text
proc liberty::write {node {depth 0}} {
    set pad [string repeat "  " $depth]
    lassign $node type name value body
    switch -- $type {
        attr {
            return "$pad$name : $value;\n"
        }
        string {
            return "$pad$name : [quote $value];\n"
        }
        complex {
            if {$name eq "values" && [llength $value] > 1} {
                set inner "$pad  "
                return "$pad$name ( \\\n$inner[join $value ", \\\n$inner"] \\\n$pad);\n"
            }
            return "$pad$name ([join $value {, }]);\n"
        }
        group {
            set text "$pad$name ([join $value {, }]) \{\n"
            foreach child $body {
                append text [write $child [expr {$depth + 1}]]
            }
            return "$text$pad\}\n"
        }
    }
    error "unknown Liberty node type \"$type\""
}

# Read Liberty text into a tree and return the top group.
# Quoted values of complex attributes keep their quotes, as the writer wants them.
proc liberty::read {text} {
    variable tokens [Tokens $text]
    variable at 0
    set nodes [Statements 0]
    if {[llength $nodes] != 1 || [lindex $nodes 0 0] ne "group"} {
        error "Liberty text must hold one top group"
    }
    return [lindex $nodes 0]
}

proc liberty::Tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    set line 1
    foreach {whole word quoted mark} [regexp -all -inline {([^\s{}();:,"\\]+)|"((?:[^"\\]|\\.)*)"|([{}();:,])|\s+} $text] {
        if {$word ne ""} {
            lappend tokens [list word $word $line]
        } elseif {$mark ne ""} {
            lappend tokens [list mark $mark $line]
        } elseif {[string index $whole 0] eq "\""} {
            lappend tokens [list string $quoted $line]
        }
        incr line [regexp -all \n $whole]
    }
    return $tokens
}

proc liberty::Next {{expected ""}} {
    variable tokens
    variable at
    set token [lindex $tokens $at]
    incr at
    if {$expected ne "" && [lindex $token 1] ne $expected} {
        if {![llength $token]} {
            error "Liberty ends early, where \"$expected\" is due"
        }
        error "Liberty line [lindex $token 2]: \"$expected\" is due, not \"[lindex $token 1]\""
    }
    return $token
}

proc liberty::Statements {inside} {
    variable tokens
    variable at
    set nodes {}
    while {$at < [llength $tokens]} {
        lassign [lindex $tokens $at] kind name line
        if {$inside && $kind eq "mark" && $name eq "\}"} {
            incr at
            return $nodes
        }
        if {$kind ne "word"} {
            error "Liberty line $line: unexpected \"$name\""
        }
        incr at
        lassign [Next] kind mark line
        if {$mark eq ":"} {
            lassign [Next] kind value
            Next ";"
            lappend nodes [list [expr {$kind eq "string" ? "string" : "attr"}] $name $value]
        } elseif {$mark eq "("} {
            set values {}
            while 1 {
                lassign [Next] kind value line
                if {$kind eq "mark" && $value eq ")"} {
                    break
                }
                if {$kind eq "mark" && $value eq ","} {
                    continue
                }
                if {$kind eq "mark"} {
                    error "Liberty line $line: unexpected \"$value\""
                }
                lappend values [expr {$kind eq "string" ? [quote $value] : $value}]
            }
            lassign [lindex $tokens $at] kind mark
            if {$mark eq "\{"} {
                incr at
                lappend nodes [list group $name $values [Statements 1]]
            } else {
                if {$mark eq ";"} {
                    incr at
                }
                lappend nodes [list complex $name $values]
            }
        } else {
            error "Liberty line $line: \":\" or \"(\" is due after $name"
        }
    }
    if {$inside} {
        error "Liberty ends inside a group"
    }
    return $nodes
}

# Child groups of a type, optionally with a given name
proc liberty::groups {node type {name *}} {
    set found {}
    foreach child [lindex $node 3] {
        if {[lindex $child 0] eq "group" && [lindex $child 1] eq $type && [string match $name [lindex $child 2 0]]} {
            lappend found $child
        }
    }
    return $found
}

proc liberty::value {node name {default ""}} {
    foreach child [lindex $node 3] {
        if {[lindex $child 0] in {attr string} && [lindex $child 1] eq $name} {
            return [lindex $child 2]
        }
    }
    return $default
}

proc liberty::complex {node name} {
    foreach child [lindex $node 3] {
        if {[lindex $child 0] eq "complex" && [lindex $child 1] eq $name} {
            return [lindex $child 2]
        }
    }
    error "[lindex $node 1] has no $name"
}

# Index and value rows of a table group
proc liberty::lookup {node} {
    set numbers {{text} {
        lmap value [split [string trim $text \"] ,] {
            set value [string trim $value]
            if {![string is double -strict $value]} {
                error "\"$value\" in a table is no number"
            }
            set value
        }
    }}
    set index1 [apply $numbers [lindex [complex $node index_1] 0]]
    set index2 {}
    catch {set index2 [apply $numbers [lindex [complex $node index_2] 0]]}
    set rows [lmap row [complex $node values] {apply $numbers $row}]
    return [dict create index_1 $index1 index_2 $index2 values $rows]
}
