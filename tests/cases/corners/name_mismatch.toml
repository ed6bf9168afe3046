kind = "models"
kit = "asap7"

[[corner]]
name = "tt_0p60v_25c"
process = "tt"
vdd = 0.65
temp = 25
