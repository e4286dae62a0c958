# Test case: corners for the IBIS generator, each value unequal

kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rfac = 1.0, cfac = 1.0, wire = 1}

[[spec]]
name = "unrelated"
figure = "bench.vdd"
max = 9

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 85
params = {rfac = 0.85, cfac = 1.15, wire = 1}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 0.735
temp = 0
params = {rfac = 1.15, cfac = 0.85, wire = 2}

[[corner]]
name = "no_temp"
process = "tt"
vdd = 0.70
params = {rfac = 1.0, cfac = 1.0, wire = 1}
