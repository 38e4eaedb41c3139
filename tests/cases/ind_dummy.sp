* open dummy: the pads alone
.subckt spirals_core la1 lb1 la2 lb2 la3 lb3 gnd
cpad1 la1 gnd {cpad_open}
cpad2 la2 gnd {cpad_open}
cpad3 la3 gnd {cpad_open}
.ends spirals_core
