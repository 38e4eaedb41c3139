* singular: a floating resistor; ngspice falls back to a transient operating point and prints zero
v1 a 0 dc 1
r1 b c 1k
.control
op
let value = v(b)
echo "value = $&value"
.endc
.end
