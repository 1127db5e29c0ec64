# -----------------------------------------------------------------------------
# gmid_small.toml   Short device table grid for the tests
# -----------------------------------------------------------------------------

[[crossing]]
name    = "ss_0c"
process = "ss"
vdd     = 1.14
temp    = 0

[gmid]
width_um      = 10.0
fingers       = 2
l_um          = [0.15, 1.0]
vds_v         = [0.1, 0.6]
vgs_v         = [0.0, 1.2]
vgs_points    = 61
frequency_mhz = 1.0
