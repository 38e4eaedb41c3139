* spirals_core, extracted by Magic with wrapped lines
.subckt spirals_core la1 lb1 la2
+ lb2 la3 lb3
+ gnd
Cw0 gnd la1
+ 2.6e-14
Cw1 gnd la2 2.5e-14
.ends
