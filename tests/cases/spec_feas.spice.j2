* feas: no devices, only the point as parameters, which the analytic bench reads
.param xa={{ x }} ya={{ y }} za={{ z }}

.subckt feas in out vcc gnd
.ends feas
