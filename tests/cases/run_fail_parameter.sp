* a parameter that is never defined
v1 a 0 dc 1
r1 a 0 {r_missing}
.control
op
echo "value = 1"
.endc
.end
