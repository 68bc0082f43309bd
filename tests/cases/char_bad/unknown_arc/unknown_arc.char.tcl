# Arc kind with no implementation

kind combinational
area 4.8384
pin A input
pin Y output -function "!A"
arc teleport -from A -to Y
