* lna20: 19.7 to 21.0 GHz two-stage cascode LNA, rendered by sieve_sizer from blocks/lna20/lna20.spice.j2

.subckt lna20_core rfin rfout vcc gnd in b1 e1 e3 ld1 c2 c4 o1 vc2

* input DC block ahead of the series spiral
xc1 rfin in cap_cmim {{ cmim(c1_ff) }}

* first stage
xq1 c1 b1 e1 gnd npn13G2 Nx={{ q1_nx }}
xcbe1 b1 e1 cap_cmim {{ cmim(cbe1_ff) }}
xq2 c2 vb c1 gnd npn13G2 Nx={{ q2_nx }}
xrl1 vc1 ld1 gnd rppd {{ rppd(rl1_ohm, 20) }}

* first stage supply; xrs1 and xcs1 keep the supply lead out of the first stage's load, because a
* lead of 10 to 25 pH resonates with xcrf above the band and its impedance at vcc, shared with
* the second stage through xrs2, fed the output back to the first stage
xrs1 vcc vc1 gnd rppd {{ rppd(10, 20) }}
xcs1 vc1 gnd cap_cmim {{ cmim(3000) }}

* interstage coupling
xc2 c2 b3 cap_cmim {{ cmim(c2_ff) }}

* second stage
xq3 c3 b3 e3 gnd npn13G2 Nx={{ q3_nx }} m={{ q3_m }}
xq4 c4 vb c3 gnd npn13G2 Nx={{ q4_nx }}
* xrd2 across L5 lowers its Q. A damping resistor in series with L5 dropped the collector's DC
* voltage as the current rose under drive, and the second stage compressed early.
xrd2 vc2 c4 gnd rppd {{ rppd(rd2_ohm, 10) }}

* second stage supply; xrs2 keeps the VCE of xq3 and xq4 inside the vce row at 2.625 V, and xcs2
* holds vc2 against the supply lead
xrs2 vcc vc2 gnd rppd {{ rppd(rs2_ohm, 40) }}
xcs2 vc2 gnd cap_cmim {{ cmim(cs2_ff) }}

* shunt feedback around the second stage, which holds its gain against the device corners
xcfb c4 fb cap_cmim {{ cmim(cfb_ff) }}
xrfb fb b3 gnd rppd {{ rppd(rfb_ohm, 2) }}

* output match: series MIM, grounded spiral, then a second MIM so that rfout has no DC path
xc3 c4 o1 cap_cmim {{ cmim(c3_ff) }}
xc4 o1 rfout cap_cmim {{ cmim(c4_ff) }}

* bias: a Widlar bandgap cell whose reference device xqr carries a current proportional to
* absolute temperature, set by the delta-VBE of xqr and xqp across xrp; both input devices mirror it
xqr ref rb gnd gnd npn13G2 Nx=1
xqp pc rb pe gnd npn13G2 Nx=8
xrp pe gnd gnd rppd {{ rppd(rp_ohm, 1) }}
xr1 bg ref gnd rppd {{ rppd(1000, 1) }}
xr2 bg pc gnd rppd {{ rppd(2000, 1) }}
xqg bg pc gnd gnd npn13G2 Nx=1
xrc vcc bg gnd rppd {{ rppd(rc_ohm, 1) }}
xcbg bg gnd cap_cmim {{ cmim(cbg_ff) }}
xcref ref gnd cap_cmim {{ cmim(cref_ff) }}

* mirror feeds; xrb drops as much base current as each feed does, so the mirror ratio holds
* when the current gain of the devices moves with corner and temperature
xrb ref rb gnd rppd {{ rppd(rf_ohm * q1_nx / 1.5, 1) }}
xrf1 ref b1 gnd rppd {{ rppd(rf_ohm, 1) }}
xrf3 ref b3 gnd rppd {{ rppd(rf_ohm * q1_nx / (q3_nx * q3_m), 2) }}

* cascode base divider and its bypass
xrdt vcc vb gnd rppd {{ rppd(rdt_ohm, 1) }}
xrdb vb gnd gnd rppd {{ rppd(rdb_ohm, 1) }}
xcvb vb gnd cap_cmim {{ cmim(cvb_ff) }}

* supply bypass: an undamped MIM for the band and a damped one against the resonance of
* the supply lead with it
xcrf vcc gnd cap_cmim {{ cmim(crf_ff) }}
xcdec vcc dec cap_cmim {{ cmim(cdec_ff) }}
xrdec dec gnd gnd rppd {{ rppd(rdec_ohm, 40) }}
.ends lna20_core

.subckt lna20 rfin rfout vcc gnd
xcore rfin rfout vcc gnd in b1 e1 e3 ld1 c2 c4 o1 vc2 lna20_core
xl1 in b1 gnd inductor2 {{ spiral(l1) }}
xl2 e1 gnd gnd inductor2 {{ spiral(l2) }}
xl3 e3 gnd gnd inductor2 {{ spiral(l3) }}
xl4 ld1 c2 gnd inductor2 {{ spiral(l4) }}
xl5 vc2 c4 gnd inductor2 {{ spiral(l5) }}
xl6 o1 gnd gnd inductor2 {{ spiral(l6) }}
.ends lna20
