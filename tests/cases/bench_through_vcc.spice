* the signal passes through vcc, so that nothing reaches rfout where vcc is fed directly
.subckt lna20 rfin rfout vcc gnd
rin rfin x 50
vtie x vcc dc 0
rout x rfout 50
.ends lna20
