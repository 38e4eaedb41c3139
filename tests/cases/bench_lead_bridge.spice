* a bridge from rfin whose arms return through vcc and through a copy of the 15 pH lead, with a
* transconductor across the arms, so nothing reaches rfout at the 15 pH supply end
.subckt lna20 rfin rfout vcc gnd
rin rfin gnd 50
rarm rfin vcc 100
rcopy rfin copy 100
rlead copy tail 0.03
llead tail gnd 15p
gout gnd rfout vcc copy 0.02
rout rfout gnd 50
.ends lna20
