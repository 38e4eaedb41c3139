kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27
params = {rsh_tm2 = 0.011, rsh_tm1 = 0.018}

[[corner]]
name = "slow_hot"
process = "tt"
hbt = "wcs"
res = "wcs"
cap = "wcs"
vdd = 2.375
temp = 85
params = {rsh_tm2 = 0.0145, rsh_tm1 = 0.021}

[[spec]]
name = "vce"
figure = "op.vce_max_v"
max = 0.95
unit = "V"
at = {vdd = [2.375, 2.625], temp = [-40, 85]}
about = "collector-emitter voltage of the diode-connected device"

[[spec]]
name = "idd"
figure = "op.idd_ma"
max = 1
unit = "mA"
stretch = true
about = "supply current"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = -20
unit = "dB"
about = "gain from in to out at 1 GHz"

[[spec]]
name = "idd_mc"
figure = "op.idd_ma"
max = 0.05
samples = 30
statistic = "sigma/mean"
stretch = true
about = "spread of the supply current over mismatch"

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 4
unit = "dB"
about = "a bench that the tiny block does not list"

[[spec]]
name = "area"
figure = "tiny.area_um2"
max = 10000
unit = "um2"
stretch = true
about = "bounding box of the layout"
