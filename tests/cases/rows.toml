[[spec]]
name = "function"
figure = "function.lane_error_pct"
max = 5.0
unit = "%"

[[spec]]
name = "stability"
figure = "stability.phase_margin_deg"
min = 60
unit = "deg"
