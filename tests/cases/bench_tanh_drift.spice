* matched input, tanh stage of small-signal voltage gain {tanh_gain} whose limit rises with the
* input's mean square through a 5 ns lag, as a stage whose bias drifts with self-heating
.subckt lna20 rfin rfout vcc gnd
rin rfin gnd 50
bsquare square gnd v = v(rfin)*v(rfin)
rlag square mean 1k
clag mean gnd 5p
bstage drive gnd v = {tanh_gain}*{tanh_v0}*(1 + {drift}*v(mean))*tanh(v(rfin)/({tanh_v0}*(1 + {drift}*v(mean))))
rout drive rfout 50
rvcc vcc gnd 1k
.ends lna20
