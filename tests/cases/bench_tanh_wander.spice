* matched input, tanh stage whose limit follows its own supply, and a load on the supply that
* swings at 0.2 GHz; the swing reaches the stage only through the supply impedance
.subckt lna20 rfin rfout vcc gnd
rin rfin gnd 50
bswing vcc gnd i = {swing_current}*sin(2*pi*0.2e9*time)
bstage drive gnd v = {tanh_gain}*{tanh_v0}*(1 + v(vcc) - {vdd})*tanh(v(rfin)/({tanh_v0}*(1 + v(vcc) - {vdd})))
rout drive rfout 50
rvcc vcc gnd 1k
.ends lna20
