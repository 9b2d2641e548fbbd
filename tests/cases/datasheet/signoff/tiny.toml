# ----------------------------------------------------------------------------
# tiny.toml   configuration of the datasheet test case
# ----------------------------------------------------------------------------

include = "signoff/tiny.limits.toml"

[[cell]]
name       = "ota"
layout     = "build/layout/ota.gds"
parasitics = "c"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "powerdown"
deck = "benches/powerdown.sp"

[[spec]]
name      = "offset"
figure    = "loop.offset_mv"
max       = 5.0
unit      = "mV"
samples   = 3
statistic = "sigma"

[[spec]]
name    = "start"
figure  = "loop.start_ok"
min     = 1
samples = 2

[[spec]]
name   = "settle"
figure = "loop.settle_us"
max    = 20.0
unit   = "us"
