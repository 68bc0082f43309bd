# regcells_buf_2 characterisation

kind combinational
area 8.064
size 2.40 3.36
footprint buf

pin A input
pin X output -function "A" -max_capacitance 0.3

arc combinational -from A -to X
