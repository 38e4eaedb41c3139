* matched 6.02 dB pi attenuator (loss 4 in power) between 50 ohm ports, for the independent bench
.subckt attenuator rfin rfout vcc gnd
rshunt_in rfin gnd 150
rseries rfin rfout 37.5
rshunt_out rfout gnd 150
.ends attenuator
