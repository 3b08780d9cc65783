# =============================================================================
# results_limits.toml  rows with known answers for the results table
# =============================================================================

[[spec]]
name   = "gain"
figure = "gain.gain_vv"
min    = 31.68
max    = 32.32
unit   = "V/V"

[[spec]]
name      = "offset"
figure    = "offset.offset_uv"
min       = -50
max       = 50
unit      = "uV"
samples   = 30
statistic = "3sigma"
corners   = ["tt"]

[[spec]]
name   = "noise"
figure = "noise.input_noise_nv"
max    = 45
unit   = "nV/rtHz"

[[spec]]
name   = "margin"
figure = "stability.pm_dm_deg"
min    = 55
unit   = "deg"
