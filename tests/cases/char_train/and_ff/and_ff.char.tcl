# Flip-flop that stores A & B, with one state storing a one and three a zero

kind sequential
area 9.6768
pin A input
pin B input
pin CLK input -max_transition 0.0966
pin RESET_B input
pin Q output -function "IQ" -max_capacitance 0.3

ff IQ IQN -next_state "A&B" -clocked_on "CLK" -clear "!RESET_B"

arc rising_edge -from CLK -to Q
arc clear -from RESET_B -to Q
