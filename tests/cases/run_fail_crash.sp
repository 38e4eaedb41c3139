* crash: ngspice is killed by a signal after printing a figure
v1 a 0 dc 1
r1 a 0 1k
.control
op
echo "value = 1"
shell sh run_crash.sh
echo "other = 2"
.endc
.end
