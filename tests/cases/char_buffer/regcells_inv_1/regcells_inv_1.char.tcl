# regcells_inv_1 described as a buffer, which its netlist is not

kind combinational
area 4.8384
size 1.44 3.36

pin A input
pin Y output -function "A" -max_capacitance 0.3

arc combinational -from A -to Y
