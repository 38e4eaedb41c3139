* a measurement whose condition is never met
v1 a 0 dc 0 sin(0 1 1k)
r1 a 0 1k
.control
tran 10u 1m
meas tran value when v(a)=5 cross=1
echo "other = 1"
.endc
.end
