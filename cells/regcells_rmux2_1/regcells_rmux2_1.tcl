# regcells_rmux2_1 layout

source [file join [file dirname [info script]] .. .. tech template.tcl]

regcells::begin regcells_rmux2_1 10
regcells::frame

proc m1 {x0 y0 x1 y1} { regcells::rect metal1 $x0 $y0 $x1 $y1 }

# Diffusion
regcells::ndiff 0.12 0.36 2.46 1.25
regcells::pdiff 0.12 1.87 2.46 3.06
regcells::ndiff 2.67 0.36 4.50 1.25
regcells::pdiff 2.67 1.87 3.37 3.06
regcells::pdiff 3.37 2.26 4.50 3.06

# Gates of the AOI (SB, A0, A1, S), the select inverter and the driver
set length 0.13
foreach x {0.46 0.97 1.48 1.99 3.01} {
    regcells::gate nmos $x $length 0.36 1.25
    regcells::gate pmos $x $length 1.87 3.06
    regcells::rect poly $x 1.25 [expr {$x + $length}] 1.87
}
foreach x {3.52 4.03} {
    regcells::gate nmos $x $length 0.36 1.25
    regcells::gate pmos $x $length 2.26 3.06
    regcells::rect poly $x 1.25 [expr {$x + $length}] 2.26
}

# Rail contacts
foreach x {0.19 2.23 3.25 4.27} {
    regcells::diff_contact ndiffc $x 0.45 0.61
    m1 $x 0 [expr {$x + 0.16}] 0.66
}
regcells::diff_contact pdiffc 0.70 2.75 2.91
m1 0.70 2.70 0.86 3.36
foreach x {3.25 4.27} {
    regcells::diff_contact pdiffc $x 2.33 2.91
    m1 $x 2.28 [expr {$x + 0.16}] 3.36
}

# AOI pull-up node
# Its strap runs between the VDD contact above and the Y contact below.
foreach x {0.19 1.21 2.23} {
    regcells::rect pdiffc $x 2.33 [expr {$x + 0.16}] 2.49
}
m1 0.14 2.33 2.44 2.49

# Y to the driver gates
regcells::diff_contact ndiffc 1.21 1.02 1.18
m1 1.21 0.97 1.37 1.96
regcells::diff_contact pdiffc 1.72 1.94 2.10
m1 1.21 1.80 3.58 1.96
regcells::poly_contact 3.50 1.47
m1 3.42 1.34 3.58 1.96
regcells::rect poly 3.50 1.405 4.16 1.535

# SB from the inverter to the AOI gate
# The inverter drains are joined on Metal2, because Y crosses between
# them. The Metal1 path to the gate runs below the NMOS Y contact.
regcells::diff_contact ndiffc 2.74 0.45 1.18
regcells::diff_contact pdiffc 2.74 2.20 2.91
regcells::via 2.64 0.92 h v
regcells::via 2.64 2.85 h v
regcells::wire metal2 2.64 0.92 2.64 2.85
m1 1.70 0.84 2.90 1.00
m1 1.70 0.60 1.86 1.00
m1 0.62 0.60 1.86 0.76
m1 0.62 0.60 0.78 1.00
m1 0.275 0.84 0.78 1.00
regcells::poly_contact 0.355 1.47
m1 0.275 0.84 0.435 1.60

# Data pins
# Both gate pads are set aside to leave room for Y between them.
regcells::poly_contact 0.95 1.47
regcells::pin A0 input 0.615 1.325 1.03 1.615
regcells::poly_contact 1.63 1.47
regcells::pin A1 input 1.55 1.18 1.785 1.615

# S on one poly bar to both gates
regcells::poly_contact 2.16 1.47
regcells::rect poly 2.16 1.405 3.14 1.535
regcells::pin S input 2.055 1.18 2.265 1.615

# Output
regcells::diff_contact ndiffc 3.76 0.45 1.18
regcells::diff_contact pdiffc 3.76 2.33 2.91
m1 3.76 0.40 3.92 2.96
regcells::pin X output 3.76 1.325 4.185 1.615

regcells::finish CORE {A0 A1 S X VDD VSS}
quit -noprompt
