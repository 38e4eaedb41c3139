* op: greatest collector-emitter voltage of the npn13G2 devices of lna20 and its supply current
xdut rfin rfout vcc 0 lna20
vsupply vcc 0 dc {vdd}
rsource rfin 0 50
rload rfout 0 50

.control
set num_threads=1
set numdgt=10
op

* collector and emitter nets of xq1, xq2, xq3, xq4, xqr, xqp and xqg; a net that cannot
* be read leaves its element at -1e30, which withholds vce_max_v
let vce = vector(7)*0 - 1e30
let vce[0] = v(xdut.xcore.c1) - v(xdut.e1)
let vce[1] = v(xdut.c2) - v(xdut.xcore.c1)
let vce[2] = v(xdut.xcore.c3) - v(xdut.e3)
let vce[3] = v(xdut.c4) - v(xdut.xcore.c3)
let vce[4] = v(xdut.xcore.ref)
let vce[5] = v(xdut.xcore.pc) - v(xdut.xcore.pe)
let vce[6] = v(xdut.xcore.bg)
if vecmin(vce) > -1e29
  let vce_max_v = vecmax(vce)
  print vce_max_v
else
  echo "op: a collector or emitter net of lna20 could not be read"
end

let idd_ma = -1e30
let idd_ma = -1000*i(vsupply)
if idd_ma > -1e29
  print idd_ma
end
.endc
.end
