* rebench op: every node voltage of @cell@ at one supply and temperature
@header@
xdut rfin rfout vcc 0 @cell@
vsupply vcc 0 dc {vdd}
rsource rfin 0 50
rload rfout 0 50

.control
set filetype=ascii
* a run that passes this many points is stopped and then fails, which bounds a hung run by a count
stop after 2000000
op
write op.raw all
.endc
.end
