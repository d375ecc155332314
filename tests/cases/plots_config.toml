# ============================================================================
# plots_config.toml  configuration case for the plot tests
# ============================================================================
include = "tests/cases/plots_limits.toml"
name = "plots_case"

[[spec]]
name = "offset_residual_stretch"
figure = "offset.residual_uv"
max = 80
stretch = true

[[spec]]
name = "ota1_swing"
figure = "ota1.gain_swing_db"
min = 60
