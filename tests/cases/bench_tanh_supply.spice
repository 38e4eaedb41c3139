* tanh stage driven by the current that a transconductor draws through vcc, sensed
* either in the branch to the vcc port or in the local branch to gnd
.subckt lna20 rfin rfout vcc gnd
rin rfin gnd 50
gdraw inj gnd rfin gnd {sense_gm}
rport inj vcc 30
rlocal inj local 30
clocal local gnd 10p
bstage drive gnd v = {tanh_v0}*tanh(({sense_port}*(v(inj) - v(vcc)) + {sense_local}*(v(inj) - v(local)))/{tanh_v0})
rout drive rfout 50
.ends lna20
