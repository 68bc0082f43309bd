# Combinational cell with a flip-flop

kind combinational
area 4.8384
pin A input
pin Y output -function "!A"
ff IQ IQN -next_state "A" -clocked_on "A" -clear "A"
arc combinational -from A -to Y
