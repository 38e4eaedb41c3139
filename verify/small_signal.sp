* rebench small signal: port voltages of @cell@ driven from either side, and its output noise behind a noisy and a noiseless source, fed directly and through the supply lead
@header@
vsupply vcc 0 dc {vdd}

* fed directly; forward, reverse and noisy-source copies
xfd fd_in fd_out vcc 0 @cell@
vfd fd_emf 0 dc 0 ac 1
rfd_source fd_emf fd_in 50 noisy=0
rfd_load fd_out 0 50 noisy=0

xrd rd_in rd_out vcc 0 @cell@
rrd_source rd_in 0 50 noisy=0
vrd rd_emf 0 dc 0 ac 1
rrd_load rd_emf rd_out 50 noisy=0

xnd nd_in nd_out vcc 0 @cell@
vnd nd_emf 0 dc 0 ac 1
rnd_source nd_emf nd_in 50
rnd_load nd_out 0 50 noisy=0

* through the supply lead, one lead for each copy so that the copies stay apart; the lead is
* outside the block and is kept noiseless
rfz_lead vcc fz_lead 0.5 noisy=0
lfz_lead fz_lead fz_vcc 250p
xfz fz_in fz_out fz_vcc 0 @cell@
vfz fz_emf 0 dc 0 ac 1
rfz_source fz_emf fz_in 50 noisy=0
rfz_load fz_out 0 50 noisy=0

rrz_lead vcc rz_lead 0.5 noisy=0
lrz_lead rz_lead rz_vcc 250p
xrz rz_in rz_out rz_vcc 0 @cell@
rrz_source rz_in 0 50 noisy=0
vrz rz_emf 0 dc 0 ac 1
rrz_load rz_emf rz_out 50 noisy=0

rnz_lead vcc nz_lead 0.5 noisy=0
lnz_lead nz_lead nz_vcc 250p
xnz nz_in nz_out nz_vcc 0 @cell@
vnz nz_emf 0 dc 0 ac 1
rnz_source nz_emf nz_in 50
rnz_load nz_out 0 50 noisy=0

.control
set filetype=ascii
* a run that passes this many points is stopped and then fails, which bounds a hung run by a count
stop after 2000000

ac lin @band_points@ 19.7e9 21e9
write band.raw v(fd_in) v(fd_out) v(rd_in) v(rd_out) v(fz_in) v(fz_out) v(rz_in) v(rz_out)
destroy all

ac dec @decade_points@ 10e6 110e9
write wide.raw v(fd_in) v(fd_out) v(rd_in) v(rd_out) v(fz_in) v(fz_out) v(rz_in) v(rz_out)
destroy all

* output noise only; the source's share is the difference of each pair
noise v(fd_out) vfd lin @band_points@ 19.7e9 21e9
setplot noise1
write noise_quiet_direct.raw onoise_spectrum
destroy all
noise v(nd_out) vnd lin @band_points@ 19.7e9 21e9
setplot noise1
write noise_noisy_direct.raw onoise_spectrum
destroy all
noise v(fz_out) vfz lin @band_points@ 19.7e9 21e9
setplot noise1
write noise_quiet_lead.raw onoise_spectrum
destroy all
noise v(nz_out) vnz lin @band_points@ 19.7e9 21e9
setplot noise1
write noise_noisy_lead.raw onoise_spectrum
destroy all
.endc
.end
