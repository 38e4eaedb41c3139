* rebench p1db: @cell@ held at one available power level and one frequency
@header@
vsupply supply 0 dc {vdd}
@feed@
xdut rfin rfout vcc 0 @cell@
vsource emf 0 dc 0 sin(0 @emf@ @frequency@)
rsource emf rfin 50
rload rfout 0 50

.control
set filetype=ascii
* a run that passes this many points is stopped and then fails, which bounds a hung run by a count
stop after 2000000
tran @step@ @stop@ @start@ @step@
write level.raw v(rfout)
.endc
.end
