# Process corners

namespace eval corners {
    variable table {
        typ_1p20V_25C   {process tt vdd 1.2  temp 25}
        slow_1p08V_125C {process ss vdd 1.08 temp 125}
        fast_1p32V_m40C {process ff vdd 1.32 temp -40}
    }
}

proc corners::names {} {
    variable table
    return [dict keys $table]
}

proc corners::get {name} {
    variable table
    if {![dict exists $table $name]} {
        error "unknown corner $name (known: [join [names] {, }])"
    }
    return [dict merge [dict get $table $name] [list name $name]]
}

proc corners::pdk {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file isdirectory $root]} {
        error "$root is missing; PDK_ROOT must hold the ihp-sg13g2 kit"
    }
    return $root
}

# The model library lines of a corner.
# Only the low-voltage MOS section is loaded because the netlists hold no other
# devices. The sign-off decks load more sections, with the same MOS models.
proc corners::models {corner} {
    set library [file join [pdk] models cornerMOSlv.lib]
    if {![file readable $library]} {
        error "model library $library is missing"
    }
    return [list ".lib $library mos_[dict get $corner process]"]
}

proc corners::osdi {} {
    set files [lsort [glob -nocomplain -directory [file join [pdk] osdi] *.osdi]]
    if {![llength $files]} {
        error "no OSDI models under [file join [pdk] osdi]"
    }
    return $files
}
