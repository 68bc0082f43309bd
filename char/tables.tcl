# Table arithmetic

namespace eval tables {}

# Entry by entry, the largest of several equal-sized tables
proc tables::greatest {tables} {
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        set result [lmap mine $result theirs $table {
            lmap a $mine b $theirs {expr {max($a, $b)}}
        }]
    }
    return $result
}

proc tables::mean {tables} {
    set count [llength $tables]
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        set result [lmap mine $result theirs $table {
            lmap a $mine b $theirs {expr {$a + $b}}
        }]
    }
    return [lmap row $result {lmap value $row {expr {$value / double($count)}}}]
}

# The key of a dict whose value is the largest, the first such key on a tie
proc tables::worst {values} {
    set found ""
    dict for {key value} $values {
        if {$found eq "" || $value > [dict get $values $found]} {
            set found $key
        }
    }
    return $found
}

proc tables::average {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Build a table from a command that gives the entry at each index pair
proc tables::build {rows columns command} {
    set result {}
    for {set i 0} {$i < $rows} {incr i} {
        set row {}
        for {set j 0} {$j < $columns} {incr j} {
            lappend row [{*}$command $i $j]
        }
        lappend result $row
    }
    return $result
}
