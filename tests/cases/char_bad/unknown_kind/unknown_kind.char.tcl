# Kind that the characteriser does not know

kind latch
area 1.6128
