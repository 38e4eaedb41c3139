* input and output ports that reach nothing, so no transmission and no noise figure exist
.subckt lna20 rfin rfout vcc gnd
rin rfin gnd 50
rout rfout gnd 50
rvcc vcc gnd 1k
.ends lna20
