# Command that a description may not use

kind filler
area 1.6128
exec true
