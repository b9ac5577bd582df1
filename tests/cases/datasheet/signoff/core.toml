# cut-down configuration of the core for the datasheet generator's tests

include = "signoff/core.limits.toml"
