# Sweep record test rows

kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "accuracy"
figure = "dc.error_pct"
max = 3
unit = "%"

[[spec]]
name = "margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "settling"
figure = "startup.settle_us"
max = 20
unit = "us"

[[spec]]
name = "rejection_high"
figure = "psr.psr_100k_db"
min = 20
unit = "dB"
stretch = true
