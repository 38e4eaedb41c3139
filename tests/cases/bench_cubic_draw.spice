* bench_cubic.spice's stage at a gain of 4 and a cube term of -60, mismatched a little at both
* ports so that no S-parameter is zero, drawing its supply current through {draw_r} from vcc to
* gnd and through a source of {draw_a} - {draw_b} v(vcc) amperes: with draw_a and draw_b at zero,
* the end behind the 0.5 ohm supply impedance draws draw_r/(draw_r + 0.5) of the direct end's
* current, and with draw_r open it draws 1/(1 - 0.5 draw_b) of it
.subckt lna20 rfin rfout vcc gnd
rin rfin gnd 60
bstage drive gnd v = 4*(v(rfin) - 60*v(rfin)*v(rfin)*v(rfin))
rout drive rfout 45
rdraw vcc gnd {draw_r}
bdraw vcc gnd i = {draw_a} - {draw_b}*v(vcc)
.ends lna20
