* spirals schematic with three inductor2 instances
.subckt spirals la1 lb1 la2 lb2 la3 lb3 gnd
XL1 la1 lb1 gnd inductor2 w=14u s=2.1u d=70.71u nr_r=1
XL2 la2 lb2 gnd inductor2 w=10u s=2.1u d=62.87u nr_r=2
XL3 la3 lb3 gnd inductor2 w=8u s=2.1u d=50.8u nr_r=3
.ends spirals
