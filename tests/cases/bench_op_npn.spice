* kit npn13G2 devices with their collector and emitter nets held by ideal sources
.subckt lna20_core rfin rfout vcc gnd in b1 e1 e3 ld1 c2 ld2 c4 o1
xq1 c1 b1 e1 gnd npn13G2 Nx=2
xq2 c2 vb2 c1 gnd npn13G2 Nx=2
xq3 c3 b3 e3 gnd npn13G2 Nx=2
xq4 c4 vb4 c3 gnd npn13G2 Nx=2
xqr ref ref gnd gnd npn13G2 Nx=1
xqp pc bp pe gnd npn13G2 Nx=8
xqg bg bgb gnd gnd npn13G2 Nx=1
vc1 c1 gnd dc {v_c1}
vc3 c3 gnd dc {v_c3}
vref ref gnd dc {v_ref}
vpc pc gnd dc {v_pc}
vpe pe gnd dc {v_pe}
vbg bg gnd dc {v_bg}
vb1 b1 e1 dc 0.85
vb2 vb2 c1 dc 0.85
vb3 b3 e3 dc 0.85
vb4 vb4 c3 dc 0.85
vbp bp pe dc 0.85
vbgb bgb gnd dc 0.85
.ends lna20_core

.subckt lna20 rfin rfout vcc gnd
xcore rfin rfout vcc gnd in b1 e1 e3 ld1 c2 ld2 c4 o1 lna20_core
ve1 e1 gnd dc {v_e1}
vc2 c2 gnd dc {v_c2}
ve3 e3 gnd dc {v_e3}
vc4 c4 gnd dc {v_c4}
.ends lna20
