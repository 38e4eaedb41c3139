* resistive tee whose shunt arm is a series resonator returned to vcc
.subckt lna20 rfin rfout vcc gnd
r1 rfin mid 20
r2 mid rfout 40
r3 mid arm 15
l3 arm tank 0.5n
c3 tank vcc {tee_c3}
rvcc vcc gnd 1k
.ends lna20
