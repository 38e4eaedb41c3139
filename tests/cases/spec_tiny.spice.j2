* tiny: a diode-connected npn13G2 fed from vcc through an rppd, with a spiral and a MIM at its collector

.subckt tiny in out vcc gnd
xr1 vcc c gnd rppd {{ rppd(r1_ohm, 1) }}
xq1 c c gnd gnd npn13G2 Nx={{ q1_nx }}
xc1 c out cap_cmim {{ cmim(c1_ff) }}
xl1 in c gnd inductor2 {{ spiral(l1) }}
xrs out gnd gnd rppd {{ rppd(load_ohm, 2) }}
.ends tiny
