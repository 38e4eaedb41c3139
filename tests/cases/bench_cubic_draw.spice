* bench_cubic.spice's stage at a gain of 4 and a cube term of -60, mismatched a little at both
* ports so that no S-parameter is zero, drawing its supply current through {draw_r} from vcc to
* gnd: the end behind the 0.5 ohm supply impedance draws 0.5/(draw_r + 0.5) less than the direct end
.subckt lna20 rfin rfout vcc gnd
rin rfin gnd 60
bstage drive gnd v = 4*(v(rfin) - 60*v(rfin)*v(rfin)*v(rfin))
rout drive rfout 45
rdraw vcc gnd {draw_r}
.ends lna20
