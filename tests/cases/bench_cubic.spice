* matched input, stage of small-signal voltage gain {cubic_gain} with a cube term: its fundamental
* at an input amplitude a is cubic_gain (a + 3/4 cubic_k a^3), compressing for cubic_k below zero
.subckt lna20 rfin rfout vcc gnd
rin rfin gnd 50
bstage drive gnd v = {cubic_gain}*(v(rfin) + {cubic_k}*v(rfin)*v(rfin)*v(rfin))
rout drive rfout 50
rvcc vcc gnd 1k
.ends lna20
