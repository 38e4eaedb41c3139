* sp: S-parameters and stability of lna20, fed directly and through each supply lead up to 250 pH and 0.5 ohm
xdut rfin rfout vcc 0 lna20
vsupply supply 0 dc {vdd}
* the lead's resistance is a CCVS on the supply current, because ngspice raises a 0 ohm resistor to
* 1e-12 ohm and the direct end must see the ideal source; i(vsupply) is negative while it delivers
hlead supply lead vsupply -0.5
llead lead vcc 250p

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set numdgt=10

* supply ends
* The block is run at one end after another by altering the lead, not as one instance per end in
* a 14-port run, because ngspice 45 inverts the port matrices of an sp run by cofactor expansion, and
* 10 ports already take 16 s per frequency. The direct end is the lead at 0 ohm and 0 H.
compose lead_ohms values 0 0.5 0.02 0.025 0.03 0.04 0.05
compose lead_ph values 0 250 10 12.5 15 20 25
let ends = length(lead_ohms)

* element k holds end k of the lists above; an element keeps its start value when its sweep or
* its expression fails, and the figure is then withheld
let gain_min_by_end = vector(ends)*0 + 1e30
let gain_max_by_end = vector(ends)*0 - 1e30
let s11_max_by_end = vector(ends)*0 - 1e30
let s22_max_by_end = vector(ends)*0 - 1e30
let mu_min_by_end = vector(ends)*0 + 1e30
let mu_rf_by_end = vector(ends)*0 + 1e30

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

  * band
  sp lin 27 19.7e9 21e9
  if length(frequency) = 27
    let gain_min_by_end[end] = vecmin(db(s_2_1))
    let gain_max_by_end[end] = vecmax(db(s_2_1))
    let s11_max_by_end[end] = vecmax(db(s_1_1))
    let s22_max_by_end[end] = vecmax(db(s_2_2))
  end
  destroy all

  * edwards-sinsky mu of the input, over the whole sweep and from 1 GHz up; below 1 GHz mu is
  * 1/|S22| behind the output's series MIM, within about 1e-8 of 1 at 10 MHz for any sizing
  sp dec 50 10e6 110e9
  if length(frequency) = 203
    let below_rf = 1e30*(real(frequency) lt 0.999e9)
    let delta = s_1_1*s_2_2 - s_1_2*s_2_1
    let mu_end = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
    let mu_min_by_end[end] = vecmin(mu_end)
    let mu_rf_by_end[end] = vecmin(mu_end + below_rf)
  end
  destroy all

  let end = end + 1
end

if op_apart = 0
  if vecmax(gain_min_by_end) < 1e29
    let gain_min_db = vecmin(gain_min_by_end)
    print gain_min_db
  end
  if vecmin(gain_max_by_end) > -1e29
    let gain_max_db = vecmax(gain_max_by_end)
    print gain_max_db
  end
  if vecmin(s11_max_by_end) > -1e29
    let s11_max_db = vecmax(s11_max_by_end)
    print s11_max_db
  end
  if vecmin(s22_max_by_end) > -1e29
    let s22_max_db = vecmax(s22_max_by_end)
    print s22_max_db
  end
  if vecmax(mu_min_by_end) < 1e29
    let mu_min = vecmin(mu_min_by_end)
    print mu_min
  end
  if vecmax(mu_rf_by_end) < 1e29
    let mu_min_rf = vecmin(mu_rf_by_end)
    print mu_min_rf
  end
end
.endc
.end
