* rebench small signal: port voltages of @cell@ driven from either side, and its output noise behind a noisy and a noiseless source, each copy fed @feed@
@header@
vsupply vcc 0 dc {vdd}

* forward copy, also behind the noiseless source
* every copy has its own feed so that the copies stay apart
@forward_feed@
xf f_in f_out f_vcc 0 @cell@
vf f_emf 0 dc 0 ac 1
rf_source f_emf f_in 50 noisy=0
rf_load f_out 0 50 noisy=0

* reverse copy
@reverse_feed@
xr r_in r_out r_vcc 0 @cell@
rr_source r_in 0 50 noisy=0
vr r_emf 0 dc 0 ac 1
rr_load r_emf r_out 50 noisy=0

* noisy-source copy
@noisy_feed@
xn n_in n_out n_vcc 0 @cell@
vn n_emf 0 dc 0 ac 1
rn_source n_emf n_in 50
rn_load n_out 0 50 noisy=0

.control
set filetype=ascii
* a run that passes this many points is stopped and then fails, which bounds a hung run by a count
stop after 2000000

ac lin @band_points@ 19.7e9 21e9
write band.raw v(f_in) v(f_out) v(r_in) v(r_out)
destroy all

ac dec @decade_points@ 10e6 110e9
write wide.raw v(f_in) v(f_out) v(r_in) v(r_out)
destroy all

* output noise only; the source's share is the difference of the two
noise v(f_out) vf lin @band_points@ 19.7e9 21e9
setplot noise1
write noise_quiet.raw onoise_spectrum
destroy all
noise v(n_out) vn lin @band_points@ 19.7e9 21e9
setplot noise1
write noise_noisy.raw onoise_spectrum
destroy all
.endc
.end
