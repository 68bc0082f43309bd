# Filler with a signal pin

kind filler
area 1.6128
pin A input
