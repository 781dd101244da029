# crossings.toml  One crossing over the test limits
include = "tests/cases/crossings/limits.toml"

[[corner]]
name    = "ss_0p665v_m40c"
process = "ss"
vdd     = 0.665
temp    = -40

[[spec]]
name   = "eq_short_interval"
figure = "eqcheck.trim_short_mv"
max    = -1.0
unit   = "mV"
about  = "Update of the trim that ends a 5 ps short interval, per update, open loop"

[[spec]]
name   = "kv_spread"
figure = "tune.kv_spread"
max    = 1.45
about  = "Spread of the line's gain d ln(delay)/d vctrl over window edges and bands"
