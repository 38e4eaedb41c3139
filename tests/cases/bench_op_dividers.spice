* every collector and emitter net of lna20 set by its own 10 kOhm divider from vcc (ratio = v/vdd)
.subckt lna20_core rfin rfout vcc gnd in b1 e1 e3 ld1 c2 ld2 c4 o1
rc1t vcc c1 {10k*(1 - ratio_c1)}
rc1b c1 gnd {10k*ratio_c1}
rc3t vcc c3 {10k*(1 - ratio_c3)}
rc3b c3 gnd {10k*ratio_c3}
rreft vcc ref {10k*(1 - ratio_ref)}
rrefb ref gnd {10k*ratio_ref}
rpct vcc pc {10k*(1 - ratio_pc)}
rpcb pc gnd {10k*ratio_pc}
rpet vcc pe {10k*(1 - ratio_pe)}
rpeb pe gnd {10k*ratio_pe}
rbgt vcc bg {10k*(1 - ratio_bg)}
rbgb bg gnd {10k*ratio_bg}
.ends lna20_core

.subckt lna20 rfin rfout vcc gnd
xcore rfin rfout vcc gnd in b1 e1 e3 ld1 c2 ld2 c4 o1 lna20_core
re1t vcc e1 {10k*(1 - ratio_e1)}
re1b e1 gnd {10k*ratio_e1}
rc2t vcc c2 {10k*(1 - ratio_c2)}
rc2b c2 gnd {10k*ratio_c2}
re3t vcc e3 {10k*(1 - ratio_e3)}
re3b e3 gnd {10k*ratio_e3}
rc4t vcc c4 {10k*(1 - ratio_c4)}
rc4b c4 gnd {10k*ratio_c4}
.ends lna20
