* bench_cubic.spice's stage at a gain of 4 and a cube term of -60, mismatched a little at both
* ports so that no S-parameter is zero, drawing its supply current through {draw_r} from vcc to
* gnd and through a source whose current is piecewise linear in the drop of vcc below vdd: draw_a
* at no drop, changing by draw_b per volt of drop, and by draw_b + draw_bend beyond draw_knee
.subckt lna20 rfin rfout vcc gnd
rin rfin gnd 60
bstage drive gnd v = 4*(v(rfin) - 60*v(rfin)*v(rfin)*v(rfin))
rout drive rfout 45
rdraw vcc gnd {draw_r}
bdraw vcc gnd i = {draw_a} + {draw_b}*({vdd} - v(vcc)) + {draw_bend}*max({vdd} - v(vcc) - {draw_knee}, 0)
.ends lna20
