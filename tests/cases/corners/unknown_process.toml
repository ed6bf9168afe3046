kind = "models"
kit = "asap7"

[[corner]]
name = "fs_0p60v_25c"
process = "fs"
vdd = 0.60
temp = 25
