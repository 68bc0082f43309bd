# regcells_fill_1 characterisation

kind filler
area 1.6128
size 0.48 3.36
footprint fill
