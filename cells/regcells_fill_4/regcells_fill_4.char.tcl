# regcells_fill_4 characterisation

kind filler
area 6.4512
size 1.92 3.36
footprint fill
