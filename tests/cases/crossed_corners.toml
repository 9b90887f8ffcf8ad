# ------------------------------------------------------------------------------
# crossed_corners.toml  ---  corners of the crossed-corner gatherer tests
# ------------------------------------------------------------------------------

[[corner]]
name    = "sf_low_cold"
process = "sf"
vdd     = 1.71
temp    = -40

[[corner]]
name    = "sf_low_hot"
process = "sf"
vdd     = 1.71
temp    = 85

[[corner]]
name    = "fs_high_hot"
process = "fs"
vdd     = 1.89
temp    = 85
res     = "high"
cap     = "high"
