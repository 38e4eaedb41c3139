[block]
name = "tiny"
ports = ["in", "out", "vcc", "gnd"]
template = "spec_tiny.spice.j2"
cells = ["tiny"]
devices = ["hbt", "res", "cap"]
libraries = ["models/spiral.lib"]
batch = 2
limits = "tests/cases/spec_tiny.limits.toml"

[[variable]]
name = "r1_ohm"
low = 500
high = 20000
scale = "log"
grid = 10
start = 5000
unit = "ohm"

[[variable]]
name = "q1_nx"
low = 1
high = 8
grid = 1
start = 2

[[variable]]
name = "c1_ff"
low = 50
high = 2000
grid = 1
start = 300
unit = "fF"

[[variable]]
name = "l1_ph"
low = 100
high = 600
grid = 1
start = 250
unit = "pH"

[[variable]]
name = "l1_w"
low = 4
high = 16
grid = 0.01
start = 10
unit = "um"

[[derived]]
name = "l1"
kind = "spiral"
inductance = "l1_ph"
width = "l1_w"
spacing = 2.1
turns = 2

[[derived]]
name = "load_ohm"
kind = "expression"
value = "max(100, r1_ohm / 10)"

[[bench]]
name = "op"
deck = "tests/cases/run_tiny_op.sp"

[[bench]]
name = "ac"
deck = "tests/cases/run_tiny_ac.sp"

[[stage]]
name = "bias"
benches = ["op"]
corners = ["tt"]
conditions = true
rows = ["vce"]

[[stage]]
name = "small_signal"
benches = ["op", "ac"]
corners = "all"
conditions = true
rows = ["vce", "gain"]

[objective]
minimize = "idd"

[margins]
gain = 0.5
