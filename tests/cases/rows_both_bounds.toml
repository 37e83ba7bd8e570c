[[spec]]
name = "function"
figure = "function.lane_error_pct"
max = 5.0
min = 0.0
