# regcells_mxdfr_1 layout

source [file join [file dirname [info script]] .. .. tech template.tcl]

regcells::begin regcells_mxdfr_1 39
regcells::frame

# Place one group of NMOS and PMOS chains from a common left edge
proc group {name x nitems {pshift 0} {pitems {}}} {
    global places
    set places($name,n) [regcells::chain n $x $nitems]
    set end [dict get $places($name,n) end]
    if {[llength $pitems]} {
        set places($name,p) [regcells::chain p [expr {$x + $pshift}] $pitems]
        set end [expr {max($end, [dict get $places($name,p) end])}]
    }
    return [expr {$end + 0.21}]
}

# Return the centre of gate or contact number index in a chain
proc gate_x {name row index} {
    global places
    lassign [lindex [dict get $places($name,$row) gates] $index] net x length
    return [expr {$x + $length / 2.0}]
}

proc contact_x {name row index} {
    global places
    return [expr {[lindex [dict get $places($name,$row) contacts] $index 1] + 0.08}]
}

# Clock buffer and first delay stage
# The delay chain is slow only on the rising clock: the pull-up of CKD1 and
# the pull-down of CKD2 are short, so CKD2 falls soon after CKP and the X2
# pull-down closes before the precharge lifts X1. Their gates sit against
# the long gate's far edge, with a gap to the near contact.
set x 0.12
set x [group clock $x {{contact CKN} {gate CLK 0.42} {contact VSS} {gate CKN 0.37} {contact CKP}
    {gate CKN 0.37} {contact VSS} {gate CKP 0.32 0.35} {contact CKD1}} 0 \
    {{contact CKN} {gate CLK 0.64} {contact VDD} {gate CKN 0.52} {contact CKP}
    {gate CKN 0.52} {contact VDD} {gate CKP 0.64} {gap 0.22} {contact CKD1}}]

# Second and third delay stages
set x [group delay $x {{contact CKD2} {gap 0.22} {gate CKD1 0.42} {contact VSS} {gate CKD2 0.32 0.35} {contact CLKB}} 0 \
    {{contact CKD2} {gate CKD1 0.64 0.35} {contact VDD} {gate CKD2 0.38 0.35} {contact CLKB}}]

# Select inverter
set x [group select $x {{contact SB} {gate S 0.42} {contact VSS}} 0 \
    {{contact SB} {gate S 0.64} {contact VDD}}]

# Evaluation stack, precharge and X1 hold
set x [group front $x {{contact E2} {gate SB 0.74} {gap 0.38} {gate D0 0.74} {contact VSS} {gate D1 0.74}
    {gap 0.38} {gate S 0.74} {contact E2} {gate CLKB 0.74} {gap 0.86} {gate CKP 0.74} {contact X1}
    {gate X1B 0.42 0.30} {gap 0.38} {gate RESET_B 0.42} {contact VSS}} 3.03 \
    {{contact VDD} {gate CKP 0.64} {contact X1} {gate X1B 0.42 0.30} {contact VDD} {gate RESET_B 0.42} {contact X1}}]

# X1B inverter
set x [group x1b $x {{contact VSS} {gate X1 0.42} {contact X1B}} 0 \
    {{contact VDD} {gate X1 0.78} {contact X1B}}]

# X2 stage and keeper
set x [group x2 $x {{contact X2} {gate CKD2 0.74} {gap 0.75} {gate X1 0.74} {contact VSS}} 0 \
    {{contact X2} {gate QB 0.42 0.50} {contact VDD} {gate X1 0.64} {contact X2}}]

# Output stage and QB hold
set x [group output $x {{contact QB} {gate X1B 0.74} {gap 0.38} {gate RESET_B 0.74} {contact VSS}
    {gate RESET_B 0.42} {gap 0.38} {gate QI 0.42 0.30} {contact QB}} 0 \
    {{contact QB} {gate X2 0.50} {contact VDD} {gate X2 0.50} {contact QB} {gate RESET_B 0.42}
    {contact VDD} {gate QI 0.42 0.30} {contact QB}}]

# QI inverter and output driver
set x [group driver $x {{contact QI} {gate QB 0.42} {contact VSS} {gate QB 0.37} {contact Q}
    {gate QB 0.37} {contact VSS}} 0 \
    {{contact QI} {gate QB 0.64} {contact VDD} {gate QB 0.56} {contact Q} {gate QB 0.56} {contact VDD}}]

# Wiring helpers
proc gate_info {name row index} {
    global places
    return [lindex [dict get $places($name,$row) gates] $index]
}

proc n_top {width} { return [expr {$regcells::nmos_bottom + $width}] }
proc p_bottom {width} { return [expr {$regcells::pmos_top - $width}] }

# Join the NMOS and PMOS gates of one column
proc shared_stem {name index {pindex ""}} {
    if {$pindex eq ""} {
        set pindex $index
    }
    lassign [gate_info $name n $index] - x length nwidth
    lassign [gate_info $name p $pindex] - - - pwidth
    regcells::rect poly $x [n_top $nwidth] [expr {$x + $length}] [p_bottom $pwidth]
}

# Run an NMOS gate up to the low pad row, or a PMOS gate down to the high one
proc n_stem {name index} {
    lassign [gate_info $name n $index] - x length width
    regcells::rect poly $x [n_top $width] [expr {$x + $length}] $regcells::low_pad_y
}

proc p_stem {name index} {
    lassign [gate_info $name p $index] - x length width
    regcells::rect poly $x $regcells::high_pad_y [expr {$x + $length}] [p_bottom $width]
}

# Draw a gate pad with its Metal1 landing
proc gate_pad {row x} {
    regcells::pad $row $x
    set y [expr {$row eq "low" ? $regcells::low_pad_y : $regcells::high_pad_y}]
    regcells::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# Land a via on a low gate pad, widened to the Metal1 minimum area
proc low_via {x {left 0.20} {right 0.20}} {
    regcells::rect metal1 [expr {$x - $left}] 1.24 [expr {$x + $right}] 1.49
    regcells::via $x 1.345 h v
}

# Tie a rail contact to its rail
proc vss {x} { regcells::rect metal1 [expr {$x - 0.08}] 0 [expr {$x + 0.08}] 0.66 }
proc vdd {x} { regcells::rect metal1 [expr {$x - 0.08}] 2.70 [expr {$x + 0.08}] $regcells::row_height }

# Lift a diffusion contact to Metal2
proc n_via {x} {
    regcells::rect metal1 [expr {$x - 0.105}] 0.40 [expr {$x + 0.105}] 1.06
    regcells::via $x 0.915 v v
}

proc p_strap {x {bottom 2.32}} {
    regcells::rect metal1 [expr {$x - 0.105}] $bottom [expr {$x + 0.105}] 2.96
}

proc p_via {x} {
    p_strap $x
    regcells::via $x 2.465 v v
}

# Join NMOS and PMOS contacts of one column on Metal1
proc link {x} { regcells::rect metal1 [expr {$x - 0.08}] 0.40 [expr {$x + 0.08}] 2.96 }

# Drop from a via at y1 to a Metal3 track
# Metal2 must cover 0.144 um2, so a short drop runs on past the via, or
# past the track where the far side is free.
proc stack {x y1 track {past via}} {
    set least [expr {0.72 - 0.20}]
    set from $y1
    set to $track
    if {abs($track - $y1) < $least} {
        set up [expr {$track > $y1}]
        if {$past eq "via"} {
            set from [expr {$up ? $track - $least : $track + $least}]
        } else {
            set to [expr {$up ? $y1 + $least : $y1 - $least}]
        }
    }
    regcells::wire metal2 $x $from $x $to
    regcells::via2 $x $track
}

proc track {y x0 x1} { regcells::wire metal3 $x0 $y $x1 $y }

array set tracks {1 0.40 2 0.81 3 1.22 4 1.63 5 2.04 6 2.45 7 2.86}

# Rail contacts
foreach name {clock delay select front x1b x2 output driver} {
    foreach row {n p} {
        if {![info exists places($name,$row)]} continue
        foreach contact [dict get $places($name,$row) contacts] {
            lassign $contact net cx
            set x [expr {$cx + 0.08}]
            if {$net eq "VSS"} { vss $x }
            if {$net eq "VDD"} { vdd $x }
        }
    }
}

# Clock buffer: CLK pin, CKN, CKP
foreach index {0 1 2} { shared_stem clock $index }
lassign [gate_info clock p 3] - x_stem length
regcells::rect poly $x_stem [n_top 0.32] [expr {$x_stem + $length}] [p_bottom 0.64]
set x_ckn [contact_x clock n 0]
link $x_ckn
regcells::rect poly [lindex [gate_info clock n 1] 1] 1.17 [expr {[lindex [gate_info clock n 2] 1] + 0.13}] 1.47
gate_pad low [gate_x clock n 1]
regcells::rect metal1 [expr {$x_ckn - 0.08}] 1.24 [gate_x clock n 1] 1.40

regcells::pad high 0.64
regcells::pin CLK input 0.56 1.785 0.835 2.19

set x_ckp [contact_x clock n 2]
n_via $x_ckp
p_strap $x_ckp 1.955
regcells::via $x_ckp 2.465 v v
regcells::wire metal2 $x_ckp 0.915 $x_ckp $tracks(6)
regcells::via2 $x_ckp $tracks(6)
set x_ckp_pad [expr {[contact_x clock n 4] - 0.39}]
gate_pad high $x_ckp_pad
regcells::rect metal1 $x_ckp 1.98 $x_ckp_pad 2.14

# Delay chain
set x_ckd1 [contact_x clock n 4]
link $x_ckd1
shared_stem delay 0
shared_stem delay 1
gate_pad low [gate_x delay n 0]
regcells::rect metal1 $x_ckd1 1.24 [gate_x delay n 0] 1.40

set x_ckd2 [contact_x delay n 0]
n_via $x_ckd2
p_strap $x_ckd2 1.955
regcells::via $x_ckd2 2.465 v v
regcells::wire metal2 $x_ckd2 0.915 $x_ckd2 2.465
set x_ckd2_pad [expr {[contact_x delay n 2] - 0.39}]
gate_pad high $x_ckd2_pad
regcells::rect metal1 $x_ckd2 1.98 $x_ckd2_pad 2.14

set x_clkb [contact_x delay n 2]
link $x_clkb
regcells::rect metal1 [expr {$x_clkb - 0.105}] 0.72 [expr {$x_clkb + 0.105}] 1.06
regcells::via $x_clkb 0.915 v v
regcells::wire metal2 $x_clkb 0.70 $x_clkb $tracks(3)
regcells::via2 $x_clkb $tracks(3)

# Select inverter and S pin
shared_stem select 0
set x_sb [contact_x select n 0]
n_via $x_sb
p_via $x_sb
regcells::wire metal2 $x_sb 0.915 $x_sb 2.465
regcells::rect metal1 [expr {$x_sb - 0.105}] 1.06 [expr {$x_sb + 0.105}] 1.45
regcells::via $x_sb 1.345 h v
set x_s [gate_x select n 0]
set x_s_via [expr {$x_s + 0.885}]
gate_pad high [expr {$x_s + 0.155}]
regcells::pin S input [expr {$x_s + 0.025}] 1.785 [expr {$x_s + 0.96}] 2.14
regcells::via $x_s_via 1.96 v v
stack $x_s_via 1.96 $tracks(5)

# Evaluation stack
foreach index {0 1 2 3 4} { n_stem front $index }
gate_pad low [gate_x front n 0]
regcells::rect metal1 $x_sb 1.24 [gate_x front n 0] 1.40

set x_d0 [gate_x front n 1]
gate_pad low $x_d0
regcells::rect metal1 6.375 0.90 [expr {$x_d0 + 0.08}] 1.06
regcells::rect metal1 [expr {$x_d0 - 0.08}] 1.06 [expr {$x_d0 + 0.08}] 1.24
regcells::pin D0 input 6.375 0.525 6.585 1.06

set x_d1 [gate_x front n 2]
gate_pad low $x_d1
regcells::rect metal1 [expr {$x_d1 - 0.08}] 0.90 7.545 1.06
regcells::rect metal1 [expr {$x_d1 - 0.08}] 1.06 [expr {$x_d1 + 0.08}] 1.24
regcells::pin D1 input 7.335 0.525 7.545 1.06

set x_s2 [gate_x front n 3]
gate_pad low $x_s2
low_via $x_s2
stack $x_s2 1.345 $tracks(5)
track $tracks(5) $x_s_via $x_s2

foreach index {0 2} {
    set x [contact_x front n $index]
    regcells::rect metal1 [expr {$x - 0.105}] 0.40 [expr {$x + 0.105}] 0.83
    regcells::via $x 0.545 v v
    regcells::rect metal2 [expr {$x - 0.275}] 0.255 [expr {$x + 0.075}] 0.69
    regcells::via2 $x $tracks(1)
}
track $tracks(1) [contact_x front n 0] [contact_x front n 2]

set x_clkb_pad [expr {[gate_x front n 4] + 0.175}]
regcells::rect poly [lindex [gate_info front n 4] 1] 1.17 [expr {$x_clkb_pad + 0.10}] 1.47
gate_pad low $x_clkb_pad
low_via $x_clkb_pad
stack $x_clkb_pad 1.345 $tracks(3)
track $tracks(3) $x_clkb $x_clkb_pad

# Precharge, X1 hold and CKP to the front
shared_stem front 5 0
shared_stem front 6 1
shared_stem front 7 2
set x_ckp_pad [expr {[gate_x front n 5] - 0.135}]
set x_ckp_via [expr {$x_ckp_pad - 0.03}]
gate_pad low $x_ckp_pad
low_via $x_ckp_via
regcells::wire metal2 $x_ckp_via 1.345 $x_ckp_via $tracks(6)
regcells::via2 $x_ckp_via $tracks(6)
track $tracks(6) $x_ckp $x_ckp_via

set x_x1 [contact_x front n 3]
n_via $x_x1
p_strap $x_x1
p_strap [contact_x front p 3]
regcells::rect metal1 [expr {$x_x1 - 0.105}] 2.32 [expr {[contact_x front p 3] + 0.105}] 2.48
regcells::via $x_x1 2.40 h v
regcells::wire metal2 $x_x1 0.915 $x_x1 2.40
regcells::via2 $x_x1 $tracks(2)

set x_x1b_pad [expr {[contact_x front n 3] + 0.41}]
gate_pad low $x_x1b_pad
low_via $x_x1b_pad
stack $x_x1b_pad 1.345 $tracks(3)

set x_rst_pad [gate_x front n 7]
set x_rst_via [expr {$x_rst_pad + 0.375}]
gate_pad low $x_rst_pad
regcells::pin RESET_B input [expr {$x_rst_pad - 0.13}] 1.24 10.905 1.70
regcells::rect metal1 10.695 0.945 10.905 1.24
regcells::via $x_rst_via 1.55 v v
stack $x_rst_via 1.55 $tracks(4) track

# X1B inverter
shared_stem x1b 0
set x_x1_pad [expr {[gate_x x1b n 0] - 0.165}]
gate_pad low $x_x1_pad
low_via $x_x1_pad 0.10 0.28
stack $x_x1_pad 1.345 $tracks(2)
set x_x1b [contact_x x1b n 1]
n_via $x_x1b
regcells::rect metal1 [expr {$x_x1b - 0.155}] 2.66 [expr {$x_x1b + 0.155}] 2.96
regcells::via $x_x1b 2.83 h v
regcells::wire metal2 $x_x1b 0.915 $x_x1b 2.83
regcells::via2 $x_x1b $tracks(3)
track $tracks(3) $x_x1b_pad 14.295

# X2 stage and keeper
n_stem x2 0
shared_stem x2 1 1
p_stem x2 0
set x_x2 [contact_x x2 n 0]
n_via $x_x2
p_via $x_x2
regcells::wire metal2 $x_x2 0.915 $x_x2 2.465
regcells::via2 $x_x2 $tracks(5)
p_via [contact_x x2 p 2]
stack [contact_x x2 p 2] 2.465 $tracks(5)

# CKD2 opens the X2 pull-down after the evaluation, so a held one does not race
# it. It runs on track 7 past the front and drops to track 1 between the
# RESET_B and X1B verticals.
set x_ckd2_pad2 [expr {[gate_x x2 n 0] + 0.155}]
set x_ckd2_drop [expr {$x_rst_via - 0.45}]
gate_pad low $x_ckd2_pad2
low_via $x_ckd2_pad2
regcells::wire metal2 $x_ckd2_pad2 $tracks(1) $x_ckd2_pad2 1.345
regcells::via2 $x_ckd2_pad2 $tracks(1)
regcells::wire metal2 $x_ckd2 2.465 $x_ckd2 $tracks(7)
regcells::via2 $x_ckd2 $tracks(7)
track $tracks(7) $x_ckd2 $x_ckd2_drop
regcells::wire metal2 $x_ckd2_drop $tracks(1) $x_ckd2_drop $tracks(7)
regcells::via2 $x_ckd2_drop $tracks(1)
regcells::via2 $x_ckd2_drop $tracks(7)
track $tracks(1) $x_ckd2_drop $x_ckd2_pad2

set x_keeper_pad [gate_x x2 p 0]
gate_pad high $x_keeper_pad
regcells::rect metal1 [expr {$x_keeper_pad - 0.28}] 1.98 [expr {$x_keeper_pad + 0.28}] 2.14
regcells::via $x_keeper_pad 2.035 h v
stack $x_keeper_pad 2.035 $tracks(7)

set x_x1_pad2 [gate_x x2 n 1]
gate_pad low $x_x1_pad2
low_via $x_x1_pad2
stack $x_x1_pad2 1.345 $tracks(2)
track $tracks(2) $x_x1 $x_x1_pad2

# Output stage and QB hold
n_stem output 0
n_stem output 1
p_stem output 0
p_stem output 1
shared_stem output 2 2
shared_stem output 3 3

set x_x1b_pad2 [gate_x output n 0]
gate_pad low $x_x1b_pad2
low_via $x_x1b_pad2
stack $x_x1b_pad2 1.345 $tracks(3) track

regcells::rect poly [lindex [gate_info output p 0] 1] 1.91 [expr {[lindex [gate_info output p 1] 1] + 0.13}] 2.21
set x_x2_pad [contact_x output p 1]
gate_pad high $x_x2_pad
regcells::rect metal1 [expr {$x_x2_pad - 0.30}] 1.98 [expr {$x_x2_pad + 0.20}] 2.14
regcells::via $x_x2_pad 2.035 h v
stack $x_x2_pad 2.035 $tracks(5) track
track $tracks(5) $x_x2 $x_x2_pad

regcells::rect poly [lindex [gate_info output n 1] 1] 1.17 [expr {[lindex [gate_info output n 2] 1] + 0.13}] 1.47
set x_rst_pad2 [contact_x output n 1]
gate_pad low $x_rst_pad2
low_via $x_rst_pad2
stack $x_rst_pad2 1.345 $tracks(4)
track $tracks(4) $x_rst_via $x_rst_pad2

set x_qb_n0 [contact_x output n 0]
set x_qb_n1 [contact_x output n 2]
foreach x [list $x_qb_n0 $x_qb_n1] {
    regcells::rect metal1 [expr {$x - 0.105}] 0.40 [expr {$x + 0.105}] 1.00
    p_strap $x
}
p_strap [contact_x output p 2]
regcells::rect metal1 [expr {$x_qb_n0 - 0.105}] 0.84 [expr {$x_qb_n1 + 0.105}] 1.00
regcells::rect metal1 [expr {$x_qb_n0 - 0.105}] 2.32 [expr {$x_qb_n1 + 0.105}] 2.48
regcells::via $x_qb_n1 0.915 v v
regcells::via $x_qb_n1 2.40 h v
regcells::wire metal2 $x_qb_n1 0.915 $x_qb_n1 2.40
regcells::via [contact_x output p 2] 2.40 h v
stack [contact_x output p 2] 2.40 $tracks(7)

set x_qi_pad [expr {[contact_x output n 2] - 0.41}]
gate_pad low $x_qi_pad
low_via $x_qi_pad
stack $x_qi_pad 1.345 $tracks(1)

# QI inverter, output driver and Q pin
foreach index {0 1 2} { shared_stem driver $index }
set x_qi [contact_x driver n 0]
n_via $x_qi
p_via $x_qi
regcells::wire metal2 $x_qi $tracks(1) $x_qi 2.465
regcells::via2 $x_qi $tracks(1)
track $tracks(1) $x_qi_pad $x_qi

regcells::rect poly [lindex [gate_info driver n 0] 1] 1.91 [expr {[lindex [gate_info driver n 2] 1] + 0.13}] 2.21
set x_qb_pad [contact_x driver n 1]
gate_pad high $x_qb_pad
regcells::via $x_qb_pad 2.035 h v
regcells::rect metal1 [expr {$x_qb_pad - 0.23}] 1.98 [expr {$x_qb_pad + 0.25}] 2.14
stack $x_qb_pad 2.035 $tracks(7)
track $tracks(7) $x_keeper_pad $x_qb_pad

set x_q [contact_x driver n 2]
link $x_q
regcells::pin Q output [expr {$x_q - 0.08}] 1.31 [expr {$x_q + 0.325}] 1.575

regcells::finish CORE {D0 D1 S CLK RESET_B Q VDD VSS}
quit -noprompt
