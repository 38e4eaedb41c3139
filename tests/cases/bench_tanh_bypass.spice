* bench_tanh_supply.spice's stage with sense resistors of {sense_ohms} and a bypass capacitor of
* {sense_bypass} from vcc to gnd, which at 3 pF resonates with a 20 pH supply lead near the band
.subckt lna20 rfin rfout vcc gnd
rin rfin gnd 50
gdraw inj gnd rfin gnd {sense_gm}
rport inj vcc {sense_ohms}
rlocal inj local {sense_ohms}
clocal local gnd 10p
cbypass vcc gnd {sense_bypass}
bstage drive gnd v = {tanh_v0}*tanh(({sense_port}*(v(inj) - v(vcc)) + {sense_local}*(v(inj) - v(local)))/{tanh_v0})
rout drive rfout 50
.ends lna20
