r1_ohm = 1000
q1_nx = 4
c1_ff = 300
l1_ph = 250
l1_w = 10
