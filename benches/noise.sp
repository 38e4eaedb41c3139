* noise: noise figure of lna20 over the band, fed directly and through the greatest supply impedance
xdut rfin rfout vcc 0 lna20
xdutz rfinz rfoutz vccz 0 lna20
vsupply vcc 0 dc {vdd}
vsupplyz supplyz 0 dc {vdd}
rsupply supplyz supply 0.5 noisy=0
lsupply supply vccz 250p

* the source's own 4kTR at 290 K is added in the control script, because a resistor
* given temp=16.85 was measured in ngspice 45 to be as noisy as one at 317 K
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0
vsourcez sourcez 0 dc 0 ac 1
rsourcez sourcez rfinz 50 noisy=0
rloadz rfoutz 0 50 noisy=0

.control
set num_threads=1
set numdgt=10

* each end has its own supply source, so that the DC solver settles each on its own; an operating
* point where one end draws more than three times the other's supply current (and 1 uA more) is a
* second solution that the solver found for one end (one was seen at slow_hot, the impedance-fed
* end's second stage collapsed and its supply current many times the direct end's), and the run
* then prints no figure, so that it fails; the bound lets the two ends of a mismatch sample, whose
* devices draw apart, differ by several sigma; the analyses below start from the same state and
* take the same steps to their operating point
let op_apart = 1
op
let idd_direct = abs(i(vsupply))
let idd_behind = abs(i(vsupplyz))
let op_apart = (idd_behind gt (3*idd_direct + 1e-6)) or (idd_direct gt (3*idd_behind + 1e-6))
if op_apart
  echo "operating points of the two ends apart: $&idd_direct A direct, $&idd_behind A behind the supply impedance"
end
destroy all

let source_psd = 4*1.380649e-23*290*50

* element 0 is the direct end, element 1 the end behind the supply impedance; an element
* keeps its start value when its analysis fails, and the figure is then withheld
let nf_max_by_end = vector(2)*0 - 1e30

foreach end 0 1
  if $end = 0
    noise v(rfout) vsource lin 27 19.7e9 21e9
  else
    noise v(rfoutz) vsourcez lin 27 19.7e9 21e9
  end

  * the spectra are the plot before the integrated noise; below -100 dB of transfer from the
  * source to the output the path is open and the input-referred noise is numerical noise
  setplot previous
  let transfer = 0
  let transfer = onoise_spectrum/inoise_spectrum
  if (length(inoise_spectrum) = 27) & (vecmin(transfer) > 1e-5)
    let nf_max_by_end[$end] = vecmax(10*log10(1 + inoise_spectrum^2/source_psd))
  else
    echo "noise: no noise figure at supply end $end"
  end
  destroy all
end

if op_apart = 0
  if vecmin(nf_max_by_end) > -1e29
    let nf_max_db = vecmax(nf_max_by_end)
    print nf_max_db
  end
end
.endc
.end
