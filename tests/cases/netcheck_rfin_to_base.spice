* lna20 at the starting point with the input MIM xc1 drawn as an rppd, so rfin reaches the first base
* lna20: 19.7 to 21.0 GHz two-stage cascode LNA, rendered by sieve_sizer from blocks/lna20/lna20.spice.j2

.subckt lna20_core rfin rfout vcc gnd in b1 e1 e3 ld1 c2 ld2 c4 o1

* input DC block ahead of the series spiral
xc1 rfin in gnd rppd w=2u l=2u

* first stage
xq1 c1 b1 e1 gnd npn13G2 Nx=10
xcbe1 b1 e1 cap_cmim w=6.78u l=6.78u
xq2 c2 vb c1 gnd npn13G2 Nx=5
xrl1 vcc ld1 gnd rppd w=20u l=1.655u

* interstage coupling
xc2 c2 b3 cap_cmim w=16.275u l=16.275u

* second stage
xq3 c3 b3 e3 gnd npn13G2 Nx=10 m=2
xq4 c4 vb c3 gnd npn13G2 Nx=8
xrl2 vcc ld2 gnd rppd w=20u l=0.655u

* shunt feedback around the second stage, which holds its gain against the device corners
xcfb c4 fb cap_cmim w=18.205u l=18.205u
xrfb fb b3 gnd rppd w=2u l=22.945u

* output match: series MIM, grounded spiral, then a second MIM so that rfout has no DC path
xc3 c4 o1 cap_cmim w=9.945u l=9.945u
xc4 o1 rfout cap_cmim w=19.945u l=19.945u

* bias: a Widlar bandgap cell whose reference device xqr carries a current proportional to
* absolute temperature, set by the delta-VBE of xqr and xqp across xrp; both input devices mirror it
xqr ref rb gnd gnd npn13G2 Nx=1
xqp pc rb pe gnd npn13G2 Nx=8
xrp pe gnd gnd rppd w=1u l=1.48u
xr1 bg ref gnd rppd w=1u l=7.51u
xr2 bg pc gnd rppd w=1u l=15.295u
xqg bg pc gnd gnd npn13G2 Nx=1
xrc vcc bg gnd rppd w=1u l=4.4u
xcbg bg gnd cap_cmim w=25.765u l=25.765u
xcref ref gnd cap_cmim w=36.46u l=36.46u

* mirror feeds; xrb drops as much base current as each feed does, so the mirror ratio holds
* when the current gain of the devices moves with corner and temperature
xrb ref rb gnd rppd w=1u l=25.675u
xrf1 ref b1 gnd rppd w=1u l=3.62u
xrf3 ref b3 gnd rppd w=1u l=1.675u

* cascode base divider and its bypass
xrdt vcc vb gnd rppd w=1u l=4.79u
xrdb vb gnd gnd rppd w=1u l=21.915u
xcvb vb gnd cap_cmim w=34.59u l=34.59u

* supply bypass: an undamped MIM for the band and a damped one against the resonance of
* the supply lead with it
xcrf vcc gnd cap_cmim w=36.46u l=36.46u
xcdec vcc dec cap_cmim w=81.595u l=81.595u
xrdec dec gnd gnd rppd w=40u l=0.655u
.ends lna20_core

.subckt lna20 rfin rfout vcc gnd
xcore rfin rfout vcc gnd in b1 e1 e3 ld1 c2 ld2 c4 o1 lna20_core
xl1 in b1 gnd inductor2 w=8u s=2.1u d=206.33u nr_r=1
xl2 e1 gnd gnd inductor2 w=10u s=2.1u d=49.015u nr_r=1
xl3 e3 gnd gnd inductor2 w=10u s=2.1u d=27.765u nr_r=1
xl4 ld1 c2 gnd inductor2 w=8u s=2.1u d=76.005u nr_r=2
xl5 ld2 c4 gnd inductor2 w=10u s=2.1u d=94.35u nr_r=1
xl6 o1 gnd gnd inductor2 w=8u s=2.1u d=114.175u nr_r=1
.ends lna20
