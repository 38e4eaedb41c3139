* timestep: a current that flips sign at zero volts across a capacitor
c1 a 0 1p
b1 0 a i = v(a) > 0 ? -1 : 1
.ic v(a)=0.1
.control
tran 1m 1
let last = v(a)[length(v(a)) - 1]
echo "value = $&last"
.endc
.end
