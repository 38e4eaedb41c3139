[block]
name = "feas"
ports = ["in", "out", "vcc", "gnd"]
template = "spec_feas.spice.j2"
cells = ["feas"]
devices = []
batch = 3
limits = "tests/cases/spec_feas.limits.toml"

[[variable]]
name = "x"
low = 0
high = 1
grid = 0.001
start = 0.5

# the bench fails below 0.985, so that a probe of z fails in the middle of its batch
[[variable]]
name = "z"
low = 0
high = 1
grid = 0.001
start = 1

[[variable]]
name = "y"
low = 0
high = 1
grid = 0.001
start = 0.3

[[bench]]
name = "calc"
deck = "tests/cases/run_feas_calc.sp"

[[stage]]
name = "first"
benches = ["calc"]
corners = ["tt"]
rows = ["diff"]

[[stage]]
name = "second"
benches = ["calc"]
corners = ["tt"]
rows = ["sum", "mu"]

[objective]
minimize = "spend"

[margins]
sum = 0.05
diff = 0.05
mu = 0

[least_margin]
mu = "calc.mu_rf"

[[recipe]]
driver = "feasible"
budget = 30

[[recipe]]
driver = "polish"
budget = 4
