* spirals_core, extracted by Magic
.subckt spirals_core la1 lb1 la2 lb2 la3 lb3 gnd
Cw0 gnd la1 2.6e-14
Cw1 gnd la2 2.5e-14
Cw2 gnd la3 2.4e-14
Cw3 gnd lb1 2.6e-14
Cw4 gnd lb2 2.5e-14
Cw5 gnd lb3 2.4e-14
Cw6 la1 lb1 1.5e-15
Cw7 la2 lb2 1.4e-15
Cw8 la3 lb3 1.4e-15
.ends spirals_core
.end
