r1_ohm = 700
q1_nx = 1
c1_ff = 300
l1_ph = 250
l1_w = 10
