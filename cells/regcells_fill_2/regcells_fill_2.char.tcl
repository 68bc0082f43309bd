# regcells_fill_2 characterisation

kind filler
area 3.2256
size 0.96 3.36
footprint fill
