# ==============================================================================
# demo.toml    Configuration of the datasheet test case
# ==============================================================================

include = "tests/cases/datasheet/demo.limits.toml"
name    = "demo"

[[bench]]
name = "alpha"
deck = "alpha.sp"

[[spec]]
name   = "x_window"
figure = "alpha.x_mv"
min    = -20
max    = 20
unit   = "mV"
about  = "a row with both limits"

[[spec]]
name    = "supply_typical"
figure  = "alpha.idd_ua"
max     = 300
unit    = "uA"
corners = ["tt"]
reason  = "typical only"
about   = "a row at one corner"

[[spec]]
name    = "real_worst"
figure  = "alpha.real_min_ohm"
min     = 20
unit    = "ohm"
samples = 4
corners = ["ss_cold", "ff_hot"]
reason  = "the extremes"
about   = "every mismatch run at the extremes"
