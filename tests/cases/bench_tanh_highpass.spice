* tanh stage behind two buffered RC high-pass sections of corner {filter_corner}
.subckt lna20 rfin rfout vcc gnd
rin rfin gnd 50
ebuffer1 a gnd rfin gnd 1
c1 a b {1/(6.283185307179586*100*filter_corner)}
r1 b gnd 100
ebuffer2 c gnd b gnd 1
c2 c d {1/(6.283185307179586*100*filter_corner)}
r2 d gnd 100
bstage drive gnd v = {tanh_gain*tanh_v0}*tanh(v(d)/{tanh_v0})
rout drive rfout 50
rvcc vcc gnd 1k
.ends lna20
