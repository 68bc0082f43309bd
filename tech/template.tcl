# regcells template for Magic

namespace eval regcells {
    variable site_width 0.48
    variable row_height 3.36
    variable rail_width 0.44

    variable track_y0 0.63
    variable track_pitch 0.42
    variable track_count 6
    variable m2_x0 0.24
    variable m2_pitch 0.48

    variable nwell_bottom 1.56
    variable nwell_top_ext 0.31
    variable nwell_side_ext 0.24
    variable psd_bottom 1.69
    variable psd_side_ext 0.07
    variable tie_psd_ext 0.07

    variable nmos_bottom 0.36
    variable nmos_top 1.25
    variable pmos_bottom 1.87
    variable pmos_top 3.06
    variable channel_y 1.69
    variable low_pad_y 1.32
    variable high_pad_y 2.06

    variable activ_keepout 0.105
    variable poly_keepout 0.09
    variable metal1_keepout 0.09

    variable contact 0.16
    variable contact_gate 0.11
    variable activ_contact_enc 0.07
    variable poly_contact_enc 0.07
    variable metal1_endcap 0.05
    variable via1 0.19
    variable metal1_min_area 0.09
    # Least device width whose diffusion encloses a contact, NMOS and PMOS
    variable contact_width
    array set contact_width {n 0.32 p 0.38}
    variable narrow_extra 0.04

    variable build_dir [expr {[info exists ::env(REGCELLS_BUILD)] ? $::env(REGCELLS_BUILD) : "build"}]
    variable diff_contact_y
    array set diff_contact_y {n 0.45 p 2.75}
    variable cell ""
    variable width 0
    variable psd_hints {}
}

proc regcells::track_y {index} {
    variable track_y0
    variable track_pitch
    return [expr {$track_y0 + $index * $track_pitch}]
}

proc regcells::m2_x {index} {
    variable m2_x0
    variable m2_pitch
    return [expr {$m2_x0 + $index * $m2_pitch}]
}

proc regcells::rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Start an empty cell of the given width in sites
proc regcells::begin {name sites} {
    variable cell
    variable width
    variable site_width
    variable psd_hints
    set cell $name
    set width [expr {$sites * $site_width}]
    set psd_hints {}
    load $name -silent
    select top cell
    erase *
    snap internal
}

# Draw rails, N-well and the PMOS-band pSD of every row cell
proc regcells::frame {{band_psd 1}} {
    variable width
    variable row_height
    variable rail_width
    variable nwell_bottom
    variable nwell_top_ext
    variable nwell_side_ext
    variable psd_bottom
    variable psd_side_ext
    set half [expr {$rail_width / 2.0}]

    rect metal1 0 -$half $width $half
    rect metal1 0 [expr {$row_height - $half}] $width [expr {$row_height + $half}]
    rect nwell -$nwell_side_ext $nwell_bottom [expr {$width + $nwell_side_ext}] \
        [expr {$row_height + $nwell_top_ext}]

    if {$band_psd} {
        psd_hint -$psd_side_ext $psd_bottom [expr {$width + $psd_side_ext}] $row_height
    }
}

# Add a pSD rectangle that Magic writes as it stands
proc regcells::psd_hint {x0 y0 x1 y1} {
    variable psd_hints
    lappend psd_hints $x0 $y0 $x1 $y1
}

proc regcells::ndiff {x0 y0 x1 y1} { rect ndiff $x0 $y0 $x1 $y1 }
proc regcells::pdiff {x0 y0 x1 y1} { rect pdiff $x0 $y0 $x1 $y1 }

# Draw a gate of length L across a device, with end caps
proc regcells::gate {type x_left length y0 y1} {
    set cap 0.18
    set x_right [expr {$x_left + $length}]
    rect poly $x_left [expr {$y0 - $cap}] $x_right [expr {$y1 + $cap}]
    rect $type $x_left $y0 $x_right $y1
}

# Draw a column of diffusion contacts with Metal1 end caps
proc regcells::diff_contact {type x_left y0 y1} {
    variable contact
    variable metal1_endcap
    set x_right [expr {$x_left + $contact}]
    rect $type $x_left $y0 $x_right $y1
    rect metal1 $x_left [expr {$y0 - $metal1_endcap}] $x_right [expr {$y1 + $metal1_endcap}]
}

# Draw a poly contact centred at (x, y) with its poly pad
proc regcells::poly_contact {x y} {
    variable contact
    variable poly_contact_enc
    set half [expr {$contact / 2.0}]
    set pad [expr {$half + $poly_contact_enc}]
    rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect polycont [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a substrate tie under VSS, with its own pSD
# The pSD stops 0.155 short of the rail's centre, so the ties of two rows
# stay a full pSD space apart, whatever their offset.
proc regcells::substrate_tie {x0 x1} {
    variable activ_keepout
    variable contact
    variable activ_contact_enc
    variable metal1_endcap
    variable tie_psd_ext
    set psd_floor 0.155
    set psd_enclosure 0.03
    set y0 [expr {$psd_floor + $psd_enclosure}]
    set y1 [expr {$y0 + $contact + 2 * $activ_contact_enc}]
    set xc [expr {($x0 + $x1) / 2.0}]

    rect psubdiff $x0 $y0 $x1 $y1
    rect psc [expr {$xc - $contact / 2.0}] [expr {$y0 + $activ_contact_enc}] \
        [expr {$xc + $contact / 2.0}] [expr {$y1 - $activ_contact_enc}]
    rect metal1 $x0 0 $x1 [expr {$y1 - $activ_contact_enc + $metal1_endcap}]
    psd_hint [expr {$x0 - $tie_psd_ext}] $psd_floor [expr {$x1 + $tie_psd_ext}] [expr {$y1 + $tie_psd_ext}]
}

# Draw an N-well tie at the foot of the PMOS band, strapped up to VDD
# The band pSD is drawn around a notch that opens downwards, so that no
# narrow pSD is left at the rail, whatever sits in the next row.
proc regcells::nwell_tie {x0 x1 height} {
    variable width
    variable row_height
    variable nwell_bottom
    variable psd_bottom
    variable psd_side_ext
    variable contact
    variable metal1_endcap
    set well_enclosure 0.24
    set psd_space 0.03
    set notch_depth 0.62
    set y0 [expr {$nwell_bottom + $well_enclosure}]
    set y1 [expr {$y0 + $height}]
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    set half [expr {$contact / 2.0}]

    rect nsubdiff $x0 $y0 $x1 $y1
    rect nsc [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
    rect metal1 [expr {$xc - $half}] [expr {$yc - $half - $metal1_endcap}] [expr {$xc + $half}] $row_height

    set notch_x0 [expr {$x0 - $psd_space}]
    set notch_x1 [expr {$x1 + $psd_space}]
    set notch_top [expr {max($y1 + $psd_space, $psd_bottom + $notch_depth)}]
    psd_hint -$psd_side_ext $psd_bottom $notch_x0 $row_height
    psd_hint $notch_x1 $psd_bottom [expr {$width + $psd_side_ext}] $row_height
    psd_hint $notch_x0 $notch_top $notch_x1 $row_height
}

# Label a Metal1 shape as a signal pin
proc regcells::pin {name direction x0 y0 x1 y1} {
    variable metal1_min_area
    if {($x1 - $x0) * ($y1 - $y0) < $metal1_min_area} {
        error "pin $name is under the Metal1 minimum area"
    }
    rect metal1 $x0 $y0 $x1 $y1
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c metal1
    port make
    port $name class $direction
    port $name use signal
}

# Label both rails as supply pins
proc regcells::supply_pins {} {
    variable width
    variable row_height
    variable rail_width
    set half [expr {$rail_width / 2.0}]

    box 0um -${half}um ${width}um ${half}um
    label VSS c metal1
    port make
    port VSS class inout
    port VSS use ground
    port VSS shape abutment

    box 0um [expr {$row_height - $half}]um ${width}um [expr {$row_height + $half}]um
    label VDD c metal1
    port make
    port VDD class inout
    port VDD use power
    port VDD shape abutment
}

# Order the ports as the schematic gives them
proc regcells::port_order {names} {
    set index 1
    foreach name $names {
        port $name index $index
        incr index
    }
}

# Set the abstract properties and write .mag, GDS and LEF
proc regcells::finish {class ports} {
    variable build_dir
    variable cell
    variable width
    variable row_height
    variable psd_hints

    supply_pins
    port_order $ports

    box 0um 0um ${width}um ${row_height}um
    property FIXED_BBOX [box values]
    property LEFclass $class
    property LEFsite regcells_site
    property LEFsymmetry "X Y"
    if {[llength $psd_hints]} {
        property MASKHINTS_PSD $psd_hints
    }

    file mkdir $build_dir/mag $build_dir/gds $build_dir/lef
    set here [pwd]
    cd $build_dir/mag
    save $cell
    cd $here
    gds write $build_dir/gds/$cell.gds
    lef write $build_dir/lef/$cell.lef -pinonly
}

# Draw a fill cell, which holds rails, N-well and pSD only
proc regcells::fill {name sites} {
    begin $name $sites
    frame
    finish "CORE SPACER" {VDD VSS}
}

# Draw a row of devices that share diffusion, left to right from x
# Items: {contact NET}, {gate NET W ?L?} and {gap ?SPACE?}. An NMOS row sits
# on nmos_bottom and a PMOS row hangs from pmos_top. Returns a dict of the
# gate and contact positions, so that the cell script can wire them. Each
# contact item is one contact next to the rail side; a wide device that needs
# a full column adds it with diff_contact.
proc regcells::chain {type x items} {
    variable nmos_bottom
    variable pmos_top
    variable contact
    variable contact_gate
    variable activ_contact_enc
    variable contact_width
    variable narrow_extra
    set end_extension [expr {$activ_contact_enc + $contact + $contact_gate}]
    set contact_gap [expr {2 * $contact_gate + $contact}]
    set places [dict create gates {} contacts {}]
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set device [expr {$type eq "n" ? "nmos" : "pmos"}]
    set diff_contact [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]

    # Find the device width on either side of every item
    set widths {}
    foreach item $items {
        if {[lindex $item 0] eq "gate"} {
            lappend widths [lindex $item 2]
        }
    }
    set gate_index 0
    set cursor $x
    set count [llength $items]
    for {set index 0} {$index < $count} {incr index} {
        set item [lindex $items $index]
        set kind [lindex $item 0]
        set left_width [lindex $widths [expr {max($gate_index - 1, 0)}]]
        set right_width [lindex $widths [expr {min($gate_index, [llength $widths] - 1)}]]
        switch -- $kind {
            contact {
                set first [expr {$index == 0}]
                set last [expr {$index == $count - 1}]
                set before [expr {$first ? $activ_contact_enc : $contact_gate}]
                set after [expr {$last ? $activ_contact_enc : $contact_gate}]

                # Keep the widened diffusion of a narrow device clear of its gate
                set enclosing [expr {$type eq "n" ? $contact_width(n) : $contact_width(p)}]
                if {!$first && $left_width < $enclosing} {
                    set before [expr {$before + $narrow_extra}]
                }
                if {!$last && $right_width < $enclosing} {
                    set after [expr {$after + $narrow_extra}]
                }
                set cx [expr {$cursor + $before}]
                set end [expr {$cx + $contact + $after}]
                set middle [step_at $cursor $end $left_width $right_width]
                row_diff $type $diff $cursor $middle [expr {$first ? $right_width : $left_width}]
                row_diff $type $diff $middle $end [expr {$last ? $left_width : $right_width}]
                contact_pad $type $diff $cx
                row_contact $type $diff_contact $cx
                dict lappend places contacts [list [lindex $item 1] $cx]
                set cursor $end
            }
            gate {
                lassign $item - net width length
                if {$length eq ""} {
                    set length 0.13
                }
                row_gate $type $device $cursor $length $width
                dict lappend places gates [list $net $cursor $length $width]
                set cursor [expr {$cursor + $length}]
                incr gate_index
            }
            gap {
                set space [lindex $item 1]
                if {$space eq ""} {
                    set space 0.35
                }
                set middle [step_at $cursor [expr {$cursor + $space}] $left_width $right_width]
                row_diff $type $diff $cursor $middle $left_width
                row_diff $type $diff $middle [expr {$cursor + $space}] $right_width
                set cursor [expr {$cursor + $space}]
            }
            default {
                error "unknown chain item $item"
            }
        }
    }
    dict set places end $cursor
    return $places
}

# Widen the diffusion around a contact to enclose it, for devices narrower
# than a contact with its enclosure
proc regcells::contact_pad {type layer x} {
    variable contact
    variable activ_contact_enc
    variable diff_contact_y
    set y $diff_contact_y($type)
    if {$type eq "n"} {
        set y0 [expr {$y - 0.09}]
        set y1 [expr {$y + $contact + $activ_contact_enc}]
    } else {
        set y0 [expr {$y - $activ_contact_enc}]
        set y1 [expr {$y + $contact + 0.15}]
    }
    rect $layer [expr {$x - $activ_contact_enc}] $y0 [expr {$x + $contact + $activ_contact_enc}] $y1
}

# Step the diffusion width where the wider device keeps its full extension
proc regcells::step_at {x0 x1 left_width right_width} {
    set extension 0.23
    if {$left_width < $right_width} {
        return [expr {max($x1 - $extension, $x0)}]
    }
    if {$left_width > $right_width} {
        return [expr {min($x0 + $extension, $x1)}]
    }
    return [expr {($x0 + $x1) / 2.0}]
}

proc regcells::row_span {type width} {
    variable nmos_bottom
    variable pmos_top
    if {$type eq "n"} {
        return [list $nmos_bottom [expr {$nmos_bottom + $width}]]
    }
    return [list [expr {$pmos_top - $width}] $pmos_top]
}

proc regcells::row_diff {type layer x0 x1 width} {
    lassign [row_span $type $width] y0 y1
    rect $layer $x0 $y0 $x1 $y1
}

# Draw a gate with its end caps
proc regcells::row_gate {type device x length width} {
    lassign [row_span $type $width] y0 y1
    gate $device $x $length $y0 $y1
}

# Place one contact next to the rail side of the row
proc regcells::row_contact {type layer x} {
    variable contact
    variable diff_contact_y
    lassign $diff_contact_y($type) y0
    rect $layer $x $y0 [expr {$x + $contact}] [expr {$y0 + $contact}]
}

# Draw a gate contact on the low or high pad row, centred at x
proc regcells::pad {row x} {
    variable low_pad_y
    variable high_pad_y
    poly_contact $x [expr {$row eq "low" ? $low_pad_y : $high_pad_y}]
}

# Draw a via between Metal1 and Metal2 centred at (x, y)
# The Metal1 and Metal2 end caps lie along the given directions.
proc regcells::via {x y {metal1_dir h} {metal2_dir v}} {
    set half 0.10
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    foreach {layer dir side end} [list metal1 $metal1_dir 0.105 0.145 metal2 $metal2_dir 0.10 0.145] {
        if {$dir eq "h"} {
            rect $layer [expr {$x - $end}] [expr {$y - $side}] [expr {$x + $end}] [expr {$y + $side}]
        } else {
            rect $layer [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
        }
    }
}

# Draw a wire of a given width between two points on one axis
proc regcells::wire {layer x0 y0 x1 y1 {width ""}} {
    if {$width eq ""} {
        set width [expr {$layer eq "metal1" ? 0.16 : 0.20}]
    }
    set half [expr {$width / 2.0}]
    if {$y0 == $y1} {
        rect $layer [expr {min($x0, $x1) - $half}] [expr {$y0 - $half}] [expr {max($x0, $x1) + $half}] [expr {$y0 + $half}]
    } else {
        rect $layer [expr {$x0 - $half}] [expr {min($y0, $y1) - $half}] [expr {$x0 + $half}] [expr {max($y0, $y1) + $half}]
    }
}

# Draw a via between Metal2 and Metal3 centred at (x, y), Metal3 along x
proc regcells::via2 {x y} {
    set half 0.10
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal2 [expr {$x - 0.10}] [expr {$y - 0.145}] [expr {$x + 0.10}] [expr {$y + 0.145}]
    rect metal3 [expr {$x - 0.145}] [expr {$y - 0.10}] [expr {$x + 0.145}] [expr {$y + 0.10}]
}
