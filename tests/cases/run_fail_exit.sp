* exit: ngspice ends with a non-zero status and no error line
v1 a 0 dc 1
r1 a 0 1k
.control
op
echo "value = 1"
quit 3
.endc
.end
