# cut-down limits of the core for the datasheet generator's tests

kind = "analog"
kit = "sky130"

[[spec]]
name   = "leak"
about  = "store leakage on the drawn core alone"
figure = "leak.ileak_na"
max    = 1.0
unit   = "nA"
