* noise: noise figure of lna20 over the band, fed directly and through each supply lead up to 250 pH and 0.5 ohm
xdut rfin rfout vcc 0 lna20
vsupply supply 0 dc {vdd}
* the lead's resistance is a CCVS on the supply current, because ngspice raises a 0 ohm resistor to
* 1e-12 ohm and the direct end must see the ideal source; i(vsupply) is negative while it delivers
hlead supply lead vsupply -0.5
llead lead vcc 250p

* the source's own 4kTR at 290 K is added in the control script, because a resistor
* given temp=16.85 was measured in ngspice 45 to be as noisy as one at 317 K
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
set num_threads=1
set numdgt=10

* supply ends
* the block is run at one end after another by altering the lead, and the direct end is the lead
* at 0 ohm and 0 H
compose lead_ohms values 0 0.5 0.02 0.025 0.03 0.04 0.05
compose lead_ph values 0 250 10 12.5 15 20 25
let ends = length(lead_ohms)

let source_psd = 4*1.380649e-23*290*50

* element k holds end k of the lists above; an element keeps its start value when its analysis
* fails, and the figure is then withheld
let nf_max_by_end = vector(ends)*0 - 1e30

let op_apart = 0
let idd = 0
let idd_direct = 0
let ohms = 0
let ph = 0

let end = 0
while end < ends
  let ohms = lead_ohms[end]
  let ph = lead_ph[end]
  alter hlead gain = -ohms
  alter llead = ph*1e-12

  * operating point guard
  * An end whose supply current is more than three times the direct end's, or less than a third
  * of it, by more than 1 uA, has settled in a second solution (one was seen at slow_hot, where the
  * second stage of the end behind 250 pH collapsed), and the run then prints no figure. Each
  * analysis below recomputes the same operating point from the same state.
  op
  let idd = abs(i(vsupply))
  destroy all
  if end = 0
    let idd_direct = idd
  end
  if (idd gt (3*idd_direct + 1e-6)) or (idd_direct gt (3*idd + 1e-6))
    let op_apart = 1
    echo "operating points of the two ends apart at the $&ph pH, $&ohms ohm lead: $&idd_direct A direct, $&idd A through the lead"
  end

  noise v(rfout) vsource lin 27 19.7e9 21e9

  * the spectra are the plot before the integrated noise; below -100 dB of transfer from the
  * source to the output the path is open and the input-referred noise is numerical noise
  setplot previous
  let transfer = 0
  let transfer = onoise_spectrum/inoise_spectrum
  if (length(inoise_spectrum) = 27) & (vecmin(transfer) > 1e-5)
    let nf_max_by_end[end] = vecmax(10*log10(1 + inoise_spectrum^2/source_psd))
  else
    echo "noise: no noise figure at supply end $&end"
  end
  destroy all

  let end = end + 1
end

if op_apart = 0
  if vecmin(nf_max_by_end) > -1e29
    let nf_max_db = vecmax(nf_max_by_end)
    print nf_max_db
  end
end
.endc
.end
