* ring_loop: a spiral coupled to a guard ring seen as a shorted turn
.param rring=10
lspiral a 0 150p
lring r1 r2 438p
rring r2 r1 {rring}
kring lspiral lring 0.37
iin 0 a dc 0 ac 1
rdc a 0 1g
rref r1 0 1g
.control
set num_threads=1
ac lin 3 19e9 21e9
let zimag = imag(v(a))
meas ac zim find zimag at=20e9
let l_ph = zim/(2*pi*20e9)*1e12
echo "l_ph = $&l_ph"
.endc
.end
