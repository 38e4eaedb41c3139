* tanh stage behind two buffered RC low-pass sections of corner {filter_corner}
.subckt lna20 rfin rfout vcc gnd
rin rfin gnd 50
ebuffer1 a gnd rfin gnd 1
r1 a b 100
c1 b gnd {1/(6.283185307179586*100*filter_corner)}
ebuffer2 c gnd b gnd 1
r2 c d 100
c2 d gnd {1/(6.283185307179586*100*filter_corner)}
bstage drive gnd v = {tanh_gain*tanh_v0}*tanh(v(d)/{tanh_v0})
rout drive rfout 50
rvcc vcc gnd 1k
.ends lna20
