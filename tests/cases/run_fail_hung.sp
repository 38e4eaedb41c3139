* hung: a relaxation that chatters at a step of about 1e-15 s and never reaches its stop time
c1 a 0 1p
b1 0 a i = v(a) > 0 ? -1 : 1
.ic v(a)=0.1
.control
tran 1n 100n
echo "value = 1"
.endc
.end
