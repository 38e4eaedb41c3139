* tanh stage driven by the signal on vcc, which is there only behind the supply impedance,
* plus a small part of rfin that never compresses
.subckt lna20 rfin rfout vcc gnd
rin rfin x 50
vtie x vcc dc 0
rfilter x quiet 1meg
cfilter quiet gnd 1u
bstage drive gnd v = {tanh_v0}*tanh((v(x) - v(quiet) + 0.001*v(rfin))/{tanh_v0})
rout drive rfout 50
.ends lna20
