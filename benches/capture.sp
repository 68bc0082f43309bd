* regcells_mxdfr_1 holding a one through its Q-to-D0 loop
* The first edge loads a one through D1, then S selects D0, which is Q itself.
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vclk CLK 0 pulse(0 {vdd} 1n 18.6p 18.6p 0.95n 2n)
Vs S 0 pwl(0 {vdd} 1.5n {vdd} 1.52n 0)
Vd1 D1 0 {vdd}
Vr RESET_B 0 pwl(0 0 0.3n 0 0.32n {vdd})
Xdut Q D1 S CLK RESET_B Q VDD VSS regcells_mxdfr_1
Cl Q 0 23.4f
.control
tran 2p 12n
meas tran q_low min v(q) from=2.5n to=12n
meas tran supply find v(vdd) at=12n
let q_min_pct = q_low / supply * 100
print q_min_pct
.endc
.end
