* two npn13G2 at fixed collector-emitter voltages, one nested two levels down, for the independent bench
.subckt biased c e base
xq c base e 0 npn13G2 Nx=1
.ends biased

.subckt stage c e
rbase c base 100k
xdevice c e base biased
.ends stage

.subckt npn_pair rfin rfout vcc gnd
* collector at the supply, emitter at ground
xgrounded vcc gnd stage
* collector at the supply, emitter held at 1 V
xlifted vcc tap stage
vtap tap gnd dc 1
.ends npn_pair
