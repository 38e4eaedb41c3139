# two corners of rebench_bypass.spice whose bypass resonates in the band with the 20 pH and the 15 pH lead
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "resonant_20p"
vdd = 2.5
temp = 27
params = {c_bypass = 3.06e-12}

[[corner]]
name = "resonant_15p"
vdd = 2.5
temp = 85
params = {c_bypass = 4.08e-12}

[[spec]]
name = "gain"
min = -7

[[spec]]
name = "nf"
max = 7

[[spec]]
name = "ip1db"
min = -20

[[spec]]
name = "s11"
max = -40

[[spec]]
name = "s22"
max = -30

[[spec]]
name = "mu"
min = 1

[[spec]]
name = "vce"
max = 1.4
at = {vdd = 2.5, temp = 27}
