kind = "models"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"

[[spec]]
name = "gain_high"
about = "Chopped gain, high range"
figure = "chain_high.gain_db"
min = 79
max = 81
unit = "dB"
corners = ["tt", "ss_cold"]

[[spec]]
name = "bw_fe"
about = "Front-end closed-loop -3 dB bandwidth, high range"
figure = "ac.bw_fe"
min = 200e3
unit = "Hz"
at = {temp = 85}
