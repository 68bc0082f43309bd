# Flip-flop without a clear

kind sequential
area 4.8384
pin D input
pin CLK input
pin Q output -function "IQ"
ff IQ IQN -next_state "D" -clocked_on "CLK"
arc rising_edge -from CLK -to Q
