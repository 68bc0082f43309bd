# Clock max_transition just past an index point

kind sequential
area 4.8384
pin D input
pin CLK input -max_transition 0.6409
pin RESET_B input
pin Q output -function "IQ"
ff IQ IQN -next_state "D" -clocked_on "CLK" -clear "!RESET_B"
arc rising_edge -from CLK -to Q
