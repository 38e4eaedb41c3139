kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[spec]]
name = "sum"
figure = "calc.sum"
min = 1
about = "x plus y"

[[spec]]
name = "diff"
figure = "calc.diff"
max = -0.2
about = "x less y"

[[spec]]
name = "mu"
figure = "calc.mu"
min = 1
about = "held at 1 + 1e-9 for every point, as mu of lna20 at 10 MHz"

[[spec]]
name = "spend"
figure = "calc.spend"
max = 0.1
stretch = true
about = "x squared plus y squared"
