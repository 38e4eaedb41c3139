* op: operating point of the tiny block
.include "spec_tiny.spice"
xdut in out vcc 0 tiny
vsup vcc 0 {vdd}
cb src in 10p
vin src 0 dc 0 ac 1

.control
op
let vce = v(xdut.c)
let idd = -i(vsup) * 1000
echo "vce_max_v = $&vce"
echo "idd_ma = $&idd"
.endc
.end
