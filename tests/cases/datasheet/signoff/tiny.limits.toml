# ----------------------------------------------------------------------------
# tiny.limits.toml   limits of the datasheet test case
# ----------------------------------------------------------------------------

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_1v08_m20c"
process = "ss"
vdd     = 1.08
temp    = -20

[[spec]]
name   = "gain"
figure = "loop.gain_db"
min    = 60.0
unit   = "dB"
at     = {phase = [1, 2]}

[[spec]]
name   = "current"
figure = "powerdown.idd_ua"
max    = 0.5
unit   = "uA"

[[spec]]
name   = "thd"
figure = "model.thd_dbc"
max    = -50.0
unit   = "dBc"

[[spec]]
name    = "noise"
figure  = "model.noise_uvrms"
max     = 200.0
unit    = "uVrms"
stretch = true
