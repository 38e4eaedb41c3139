* transconductor with resistive feedback from output to input, potentially unstable
.subckt lna20 rfin rfout vcc gnd
rin rfin gnd 100
rf rfin rfout 200
rout rfout gnd 100
gm gnd rfout rfin gnd 0.05
rvcc vcc gnd 1k
.ends lna20
