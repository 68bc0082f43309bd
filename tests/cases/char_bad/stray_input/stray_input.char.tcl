# Function that reads a pin which is no input

kind combinational
area 4.8384
pin A input
pin Y output -function "!(A&B)"
arc combinational -from A -to Y
