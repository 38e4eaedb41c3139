* bench_cubic_draw.spice's stage drawing from vcc {draw_base} A at no supply drop, changing by
* {draw_slope} A/V of drop up to {draw_knee} V and by {draw_after} A/V beyond; each supply end has
* a single operating point, and the 20 pH end's can be put alone outside the op guard's bound
.subckt lna20 rfin rfout vcc gnd
rin rfin gnd 60
bstage drive gnd v = 4*(v(rfin) - 60*v(rfin)*v(rfin)*v(rfin))
rout drive rfout 45
bdraw vcc gnd i = {draw_base} + {draw_slope}*min(max({vdd} - v(vcc), 0), {draw_knee}) + {draw_after}*max({vdd} - v(vcc) - {draw_knee}, 0)
.ends lna20
