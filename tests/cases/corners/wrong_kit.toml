kind = "models"
kit = "nokit"

[[corner]]
name = "tt_0p60v_25c"
process = "tt"
vdd = 0.60
temp = 25
