* resistive two-port with forward and reverse transconductance, K = 0.6 with |delta| = 0.45 at 50 ohm, for the independent bench
.subckt unstable rfin rfout vcc gnd
rin rfin gnd 50
rout rfout gnd 50
gforward rfout gnd rfin gnd 0.1
greverse rfin gnd rfout gnd 0.005
.ends unstable
