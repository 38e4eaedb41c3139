* ideal spirals with the second one detached from its la pad
.subckt spirals la1 lb1 la2 lb2 la3 lb3 gnd
r1 la1 n1 {r_1}
l1 n1 lb1 {l_1}
c1 la1 lb1 {c_1}
cpad1 la1 gnd {cpad_dut}

r2 open2 n2 {r_2}
l2 n2 lb2 {l_2}
c2 open2 lb2 {c_2}
cpad2 la2 gnd {cpad_dut}

r3 la3 n3 {r_3}
l3 n3 lb3 {l_3}
c3 la3 lb3 {c_3}
cpad3 la3 gnd {cpad_dut}
.ends spirals
