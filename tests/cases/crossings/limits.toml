# limits.toml  Locked corners and a row for the crossing tests

kind = "models"
kit  = "asap7"

[[corner]]
name    = "tt_0p70v_25c"
process = "tt"
vdd     = 0.70
temp    = 25

[[spec]]
name   = "range_low"
figure = "tune.f_low_ghz"
max    = 1.6
unit   = "GHz"
about  = "Lowest reference frequency reached inside the control window"

[[spec]]
name   = "range_low_wire2x"
figure = "tune.f_low_ghz"
max    = 1.6
unit   = "GHz"
at     = {wire_scale = 2.0}
about  = "Lowest reference frequency, every wire load doubled"
