# regcells_rmux2_1 characterisation

kind combinational
area 16.128
size 4.80 3.36
footprint mux2

pin A0 input
pin A1 input
pin S input
pin X output -function "(S & A1) | (!S & A0)" -max_capacitance 0.3

arc combinational -from A0 -to X
arc combinational -from A1 -to X
arc combinational -from S -to X
