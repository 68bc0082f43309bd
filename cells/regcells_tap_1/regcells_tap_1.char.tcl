# regcells_tap_1 characterisation

kind tap
area 3.2256
size 0.96 3.36
footprint tap
