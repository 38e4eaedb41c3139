r1_ohm = 5000
q1_nx = 2
c1_ff = 300
l1_ph = 250
l1_w = 10
