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
* each device's own, which the feasibility phase follows where the greatest changes device
  let vce_q1_v = vce[0]
  let vce_q2_v = vce[1]
  let vce_q3_v = vce[2]
  let vce_q4_v = vce[3]
  let vce_qr_v = vce[4]
  let vce_qp_v = vce[5]
  let vce_qg_v = vce[6]
  print vce_q1_v
  print vce_q2_v
  print vce_q3_v
  print vce_q4_v
  print vce_qr_v
  print vce_qp_v
  print vce_qg_v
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
