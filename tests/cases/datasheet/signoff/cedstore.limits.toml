# cut-down limits for the datasheet generator's tests

kind = "models"
kit = "sky130"

[[spec]]
name   = "store_v"
about  = "store voltage at a 1.6 V rail and 4 nA"
figure = "steady.vstore"
min    = 7.0
unit   = "V"

[[spec]]
name   = "vh"
about  = "rail detector upper threshold VH"
figure = "det.vh"
min    = 1.70
max    = 1.85
unit   = "V"

[[spec]]
name   = "overhead"
about  = "rail current"
figure = "overhead.irail_na"
max    = 40
unit   = "nA"

[[spec]]
name   = "model"
about  = "model against transistors"
figure = "model.error_mv"
max    = 150
unit   = "mV"
