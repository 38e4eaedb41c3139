* unknown subcircuit
x1 a 0 0 no_such_cell
r1 a 0 1k
.control
op
echo "value = 1"
.endc
.end
