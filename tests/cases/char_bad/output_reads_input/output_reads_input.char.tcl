# Flip-flop output that reads an input

kind sequential
area 4.8384
pin D input
pin CLK input
pin RESET_B input
pin Q output -function "IQ&D"
ff IQ IQN -next_state "D" -clocked_on "CLK" -clear "!RESET_B"
arc rising_edge -from CLK -to Q
