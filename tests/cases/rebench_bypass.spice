* 6.02 dB pi attenuator whose output shunt returns to vcc, which a MIM of c_bypass with 0.25 ohm in series bypasses to gnd, for the independent bench
.subckt bypass_attenuator rfin rfout vcc gnd
rshunt_in rfin gnd 150
rseries rfin rfout 37.5
rshunt_out rfout vcc 150
cbypass vcc tap {c_bypass}
rbypass tap gnd 0.25
.ends bypass_attenuator
