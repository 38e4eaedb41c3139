* gain set by the current that a transconductor draws through vcc, with resistors from
* both ports to vcc, so gain, match and noise depend on the supply impedance; each port
* resistor returns to vcc through a series capacitor, and a bypass capacitor sits on vcc
.subckt lna20 rfin rfout vcc gnd
rina rfin gnd {supply_rin_a}
rinb rfin inb {supply_rin_b}
cinb inb vcc {supply_c_in}
gdraw inj gnd rfin gnd {supply_gm}
rport inj vcc 30
rlocal inj local 30
clocal local gnd 10p
gport gnd rfout inj vcc {supply_k_port}
glocal gnd rfout inj local {supply_k_local}
routa rfout gnd {supply_rout_a}
routb rfout outb {supply_rout_b}
coutb outb vcc {supply_c_out}
cbypass vcc gnd {supply_c_bypass}
.ends lna20
