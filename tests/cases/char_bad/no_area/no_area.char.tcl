# Area left out

kind tap
