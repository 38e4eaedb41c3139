* a probe of a net that does not exist
v1 a 0 dc 1
r1 a 0 1k
.control
op
let value = v(nowhere)
echo "value = $&value"
.endc
.end
