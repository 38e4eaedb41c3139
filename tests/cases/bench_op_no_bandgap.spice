* the bandgap device xqg (collector bg) is missing, so its VCE cannot be read
.subckt lna20_core rfin rfout vcc gnd in b1 e1 e3 ld1 c2 ld2 c4 o1
rc1 vcc c1 10k
rc1b c1 gnd 10k
rc3 vcc c3 10k
rc3b c3 gnd 10k
rref vcc ref 10k
rrefb ref gnd 2k
rpc vcc pc 10k
rpcb pc gnd 1k
rpe pe gnd 1k
.ends lna20_core

.subckt lna20 rfin rfout vcc gnd
xcore rfin rfout vcc gnd in b1 e1 e3 ld1 c2 ld2 c4 o1 lna20_core
re1 e1 gnd 1k
rc2 vcc c2 1k
re3 e3 gnd 1k
rc4 vcc c4 1k
.ends lna20
