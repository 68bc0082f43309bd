# regcells_mxdfr_1 characterisation

kind sequential
area 62.8992
size 18.72 3.36
footprint mxdfr

pin D0 input
pin D1 input
pin S input
pin CLK input -max_transition 0.6408
pin RESET_B input
pin Q output -function "IQ" -max_capacitance 0.3

ff IQ IQN -next_state "(S&D1)|(!S&D0)" -clocked_on "CLK" -clear "!RESET_B"

arc rising_edge -from CLK -to Q
arc clear -from RESET_B -to Q
arc hidden -from D0
arc hidden -from D1
arc hidden -from S
arc hidden -from CLK
arc hidden -from RESET_B
arc constraint -from D0
arc constraint -from D1
arc constraint -from S
arc recovery -from RESET_B
arc width -from CLK
arc width -from RESET_B
