* ac: gain of the tiny block at 1 GHz
xdut in out vcc 0 tiny
vsup vcc 0 {vdd}
cb src in 10p
rs src2 src 50
vin src2 0 dc 0 ac 1

.control
ac lin 1 1e9 1e9
let gain = db(v(out) / v(in))
echo "gain_db = $&gain"
.endc
.end
