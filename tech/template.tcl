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

    variable nmos_bottom 0.34
    variable nmos_top 1.25
    variable pmos_bottom 1.87
    variable pmos_top 3.06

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

    variable build_dir [expr {[info exists ::env(REGCELLS_BUILD)] ? $::env(REGCELLS_BUILD) : "build"}]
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
proc regcells::substrate_tie {x0 x1} {
    variable activ_keepout
    variable contact
    variable activ_contact_enc
    variable metal1_endcap
    variable tie_psd_ext
    set y0 [expr {$activ_keepout + 0.005}]
    set y1 [expr {$y0 + $contact + 2 * $activ_contact_enc}]
    set xc [expr {($x0 + $x1) / 2.0}]

    rect psubdiff $x0 $y0 $x1 $y1
    rect psc [expr {$xc - $contact / 2.0}] [expr {$y0 + $activ_contact_enc}] \
        [expr {$xc + $contact / 2.0}] [expr {$y1 - $activ_contact_enc}]
    rect metal1 $x0 0 $x1 [expr {$y1 - $activ_contact_enc + $metal1_endcap}]
    psd_hint [expr {$x0 - $tie_psd_ext}] 0 [expr {$x1 + $tie_psd_ext}] [expr {$y1 + $tie_psd_ext}]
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
    lef write $build_dir/lef/$cell.lef
}

# Draw a fill cell, which holds rails, N-well and pSD only
proc regcells::fill {name sites} {
    begin $name $sites
    frame
    finish "CORE SPACER" {VDD VSS}
}
