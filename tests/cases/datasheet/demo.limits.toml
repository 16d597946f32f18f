# ==============================================================================
# demo.limits.toml    Limits of the datasheet test case
# ==============================================================================

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.71
temp    = -40

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.89
temp    = 85

[[spec]]
name   = "gain_low"
figure = "alpha.gain"
min    = 10
unit   = ""
about  = "a row with a lower limit"

[[spec]]
name   = "delay_high"
figure = "beta.tpd_ns"
max    = 15
unit   = "ns"
about  = "a row with an upper limit"

[[spec]]
name      = "offset_sigma"
figure    = "gamma.offset_na"
max       = 250
unit      = "nA"
samples   = 4
statistic = "sigma"
corners   = ["tt"]
reason    = "typical only"
about     = "sigma of four mismatch runs"

[[spec]]
name    = "delay_stretch"
figure  = "beta.tpd_ns"
max     = 5
unit    = "ns"
stretch = true
about   = "a stretch row"
