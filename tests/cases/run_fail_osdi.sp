* a kit MOS device, run while the MOS models are not loaded
xm1 a a 0 0 sg13_lv_nmos w=1u l=0.13u
i1 0 a dc 1u
.control
op
echo "value = 1"
.endc
.end
