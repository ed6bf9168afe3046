kind = "models"
kit = "asap7"

[[corner]]
name = "tt_0p60v_25c"
process = "tt"
temp = 25
