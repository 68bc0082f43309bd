* regcells_inv_1, extracted by Magic
.subckt regcells_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
Cw0 A VDD 4.281e-17
Cw1 A VDD 7.324e-17
Cw2 A VSS 4.589e-17
Cw3 A VSS 1.3048e-16
Cw4 A Y 4.919e-17
Cw5 VDD VSS 2.24e-18
Cw6 VDD VSS 5.11e-18
Cw7 VDD VSS 1.262e-16
Cw8 VDD Y 3.115e-17
Cw9 VDD Y 2.0663e-16
Cw10 VSS Y 1.2241e-16
Cw11 VSS Y 1.2982e-16
.ends regcells_inv_1
