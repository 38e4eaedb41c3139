* figures: one echo line, filled in by the test
v1 a 0 dc 1
r1 a 0 1k
.control
op
echo {text}
.endc
.end
