# regcells_nor2_1 characterisation

kind combinational
area 6.4512
size 1.92 3.36
footprint nor2

pin A input
pin B input
pin Y output -function "!(A|B)" -max_capacitance 0.3

arc combinational -from A -to Y
arc combinational -from B -to Y
