* matched resistive pi attenuator of power loss {loss} at circuit temperature
.param k={sqrt(loss)}
.subckt lna20 rfin rfout vcc gnd
ra rfin gnd {50*(k + 1)/(k - 1)}
rb rfin rfout {50*(k*k - 1)/(2*k)}
rc rfout gnd {50*(k + 1)/(k - 1)}
rvcc vcc gnd 1k
.ends lna20
