# Two rows for the datasheet table test

[[spec]]
name = "accuracy"
figure = "dc.error_max_pct"
max = 6
unit = "%"

[[spec]]
name = "phase_margin"
figure = "loop.pm_min_deg"
min = 50
unit = "deg"
