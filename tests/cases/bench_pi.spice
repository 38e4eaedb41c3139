* lossy pi: shunt resistor, series resistor and inductor, shunt resistor to capacitors
* returned to gnd and to vcc
.subckt lna20 rfin rfout vcc gnd
ra rfin gnd {pi_ra}
rs rfin mid {pi_rs}
ls mid rfout {pi_ls}
rb rfout arm {pi_rb}
cbg arm gnd {pi_cb_gnd}
cbv arm vcc {pi_cb_vcc}
rvcc vcc gnd 1k
.ends lna20
