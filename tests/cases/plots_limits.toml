# ============================================================================
# plots_limits.toml  limits case included by plots_config.toml
# ============================================================================
kind = "models"

[[spec]]
name = "offset_residual"
figure = "offset.residual_uv"
max = 150

[[spec]]
name = "ota1_gain"
figure = "ota1.gain_db"
min = 60

[[spec]]
name = "dc_tracking"
figure = "track.track_error_pct"
max = 1.0

[[spec]]
name = "dc_tracking_typical"
figure = "track.track_error_pct"
max = 0.5
