* a bipolar device whose model is not defined
q1 a a 0 no_such_model
i1 0 a dc 1u
.control
op
echo "value = 1"
.endc
.end
