# two corners whose Liberty files a configuration names in [vars]
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
lib = ["$liberty_tt"]

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
lib = ["$liberty_ss"]
