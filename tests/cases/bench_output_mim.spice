* lossy input tee, then a series capacitor to rfout, so that mu tends to 1 at low frequency
.subckt lna20 rfin rfout vcc gnd
ra rfin mid {mim_ra}
rb mid gnd {mim_rb}
cs mid rfout {mim_c}
rvcc vcc gnd 1k
.ends lna20
