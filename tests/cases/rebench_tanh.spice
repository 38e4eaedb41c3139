* memoryless tanh amplifier matched at both ports, voltage gain 20 into its output emf and 0.1 V limit, for the independent bench
.subckt tanh_amp rfin rfout vcc gnd
rin rfin gnd 50
bamp emf gnd v = 20*0.1*tanh(v(rfin)/0.1)
rout emf rfout 50
.ends tanh_amp
