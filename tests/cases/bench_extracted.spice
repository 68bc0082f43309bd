* regcells_mxdfr_1 written in the form of an extracted netlist, for the bench tests
.subckt regcells_mxdfr_1 D0 D1 S CLK RESET_B Q VDD VSS
X0 CKN CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u pre_layout=0
X1 CKN CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u pre_layout=0
X2 CKP CKN VDD VDD sg13_lv_pmos w=1.04u l=0.13u pre_layout=0
X3 CKP CKN VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X4 CKD1 CKP VDD VDD sg13_lv_pmos w=0.42u l=0.30u pre_layout=0
X5 CKD1 CKP VSS VSS sg13_lv_nmos w=0.42u l=0.30u pre_layout=0
X6 CKD2 CKD1 VDD VDD sg13_lv_pmos w=0.42u l=0.30u pre_layout=0
X7 CKD2 CKD1 VSS VSS sg13_lv_nmos
+ w=0.42u l=0.30u pre_layout=0
X8 CLKB CKD2 VDD VDD sg13_lv_pmos w=0.42u l=0.30u pre_layout=0
X9 CLKB CKD2 VSS VSS sg13_lv_nmos w=0.42u l=0.30u pre_layout=0
X10 SB S VDD VDD sg13_lv_pmos w=0.64u l=0.13u pre_layout=0
X11 SB S VSS VSS sg13_lv_nmos w=0.42u l=0.13u pre_layout=0
X12 X1 CKP VDD VDD sg13_lv_pmos w=0.64u l=0.13u pre_layout=0
X13 X1 CKP E1 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X14 E1 CLKB E2 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X15 E2 S E3 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X16 E3 D1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X17 E2 SB E4 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X18 E4 D0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X19 X1B X1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u pre_layout=0
X20 X1B X1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u pre_layout=0
X21 X1 X1B VDD VDD sg13_lv_pmos w=0.42u l=0.30u pre_layout=0
X22 X1 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u pre_layout=0
X23 X1 X1B H1 VSS sg13_lv_nmos w=0.42u l=0.30u pre_layout=0
X24 H1 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u pre_layout=0
X25 X2 X1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u pre_layout=0
X26 X2 CKP F1 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X27 F1 X1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X28 X2 QB VDD VDD sg13_lv_pmos w=0.42u l=0.50u pre_layout=0
X29 QB X2 VDD VDD sg13_lv_pmos w=1.00u l=0.13u pre_layout=0
X30 QB X1B G1 VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X31 G1 RESET_B VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X32 QI QB VDD VDD sg13_lv_pmos w=0.64u l=0.13u pre_layout=0
X33 QI QB VSS VSS sg13_lv_nmos w=0.42u l=0.13u pre_layout=0
X34 QB QI VDD VDD sg13_lv_pmos w=0.42u l=0.30u pre_layout=0
X35 QB RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u pre_layout=0
X36 QB QI K1 VSS sg13_lv_nmos w=0.42u l=0.30u pre_layout=0
X37 K1 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u pre_layout=0
X38 Q QB VDD VDD sg13_lv_pmos w=1.12u l=0.13u pre_layout=0
X39 Q QB VSS VSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
Cw0 X2 VSS 3.1e-16
Cw1 X2 QB 1.2e-16
Cw2 VDD x2 2.5e-16
Cw3 CKP X2 0.4f
Cw4 QB VSS 2.0e-16
Cw5 X1 X1B 1.5e-16
.ends regcells_mxdfr_1
