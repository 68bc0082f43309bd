# Sequential cell with no flip-flop

kind sequential
area 4.8384
pin D input
pin CLK input
pin Q output -function "IQ"
arc rising_edge -from CLK -to Q
