[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = {vpw = 0.0}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
params = {vpw = 0.0}
