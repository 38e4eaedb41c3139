* operating point: no solution exists, so every stepping method fails
r1 a 0 1k
b1 0 a i = v(a) > 0 ? -1 : 1
.control
op
echo "value = 1"
.endc
.end
