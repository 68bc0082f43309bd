# Area that is not width times height

kind filler
area 1.7
size 0.48 3.36
