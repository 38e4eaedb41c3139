* matched input, tanh stage of small-signal voltage gain {tanh_gain} and limit {tanh_v0}
.subckt lna20 rfin rfout vcc gnd
rin rfin gnd 50
bstage drive gnd v = {tanh_gain*tanh_v0}*tanh(v(rfin)/{tanh_v0})
rout drive rfout 50
rvcc vcc gnd 1k
.ends lna20
