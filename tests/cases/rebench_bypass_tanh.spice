* tanh amplifier as in rebench_tanh.spice whose input termination returns through a large blocking capacitor to vcc, which a MIM of c_bypass with 0.25 ohm in series bypasses to gnd, for the independent bench
.subckt bypass_tanh rfin rfout vcc gnd
rin rfin return 50
cblock return vcc 1n
bamp emf gnd v = 20*0.1*tanh(v(rfin)/0.1)
rout emf rfout 50
cbypass vcc tap {c_bypass}
rbypass tap gnd 0.25
.ends bypass_tanh
