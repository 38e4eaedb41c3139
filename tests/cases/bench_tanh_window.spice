* matched input and tanh stage of gain {tanh_gain} and limit {tanh_v0}, drawing {window_draw} A from vcc;
* at the supply end whose vcc lies within about 0.5 mV of {window_drop} V below vdd, the limit is
* raised by {window_raise} times itself and swings by {window_swing} of itself at 0.2 GHz
.subckt lna20 rfin rfout vcc gnd
rin rfin gnd 50
idraw vcc gnd dc {window_draw}
binside inside gnd v = exp(-((v(vcc) - {vdd} + {window_drop})/5e-4)^2)
blimit limit gnd v = {tanh_v0}*(1 + v(inside)*({window_raise} + {window_swing}*sin(2*pi*0.2e9*time)))
bstage drive gnd v = {tanh_gain}*v(limit)*tanh(v(rfin)/v(limit))
rout drive rfout 50
.ends lna20
