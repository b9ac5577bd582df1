# cut-down configuration for the datasheet generator's tests

include = "signoff/cedstore.limits.toml"

[[spec]]
name   = "vl_fast"
about  = "VL with the rail falling at 10 V/ms"
figure = "det.vl_fast"
min    = 1.45
max    = 1.58
unit   = "V"
