* sp: S-parameters and stability of lna20, fed directly and through the greatest supply impedance
xdut rfin rfout vcc 0 lna20
xdutz rfinz rfoutz vccz 0 lna20
vsupply vcc 0 dc {vdd}
vsupplyz supplyz 0 dc {vdd}
rsupply supplyz supply 0.5
lsupply supply vccz 250p

* both instances in one four-port run, because the ideal supply keeps them apart at AC
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
vport3 rfinz 0 dc 0 ac 0 portnum 3 z0 50
vport4 rfoutz 0 dc 0 ac 0 portnum 4 z0 50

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

* element 0 is the direct end, element 1 the end behind the supply impedance; an element
* keeps its start value when its sweep or its expression fails, and the figure is then withheld
let gain_min_by_end = vector(2)*0 + 1e30
let gain_max_by_end = vector(2)*0 - 1e30
let s11_max_by_end = vector(2)*0 - 1e30
let s22_max_by_end = vector(2)*0 - 1e30
let mu_min_by_end = vector(2)*0 + 1e30
let mu_rf_by_end = vector(2)*0 + 1e30

* band
sp lin 27 19.7e9 21e9
if length(frequency) = 27
  let gain_min_by_end[0] = vecmin(db(s_2_1))
  let gain_min_by_end[1] = vecmin(db(s_4_3))
  let gain_max_by_end[0] = vecmax(db(s_2_1))
  let gain_max_by_end[1] = vecmax(db(s_4_3))
  let s11_max_by_end[0] = vecmax(db(s_1_1))
  let s11_max_by_end[1] = vecmax(db(s_3_3))
  let s22_max_by_end[0] = vecmax(db(s_2_2))
  let s22_max_by_end[1] = vecmax(db(s_4_4))
end
destroy all

* edwards-sinsky mu of the input, over the whole sweep and from 1 GHz up; below 1 GHz mu is
* 1/|S22| behind the output's series MIM, within about 1e-8 of 1 at 10 MHz for any sizing
sp dec 50 10e6 110e9
if length(frequency) = 203
  let below_rf = 1e30*(real(frequency) lt 0.999e9)
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let mu_end = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
  let mu_min_by_end[0] = vecmin(mu_end)
  let mu_rf_by_end[0] = vecmin(mu_end + below_rf)
  let delta = s_3_3*s_4_4 - s_3_4*s_4_3
  let mu_end = (1 - mag(s_3_3)^2)/(mag(s_4_4 - delta*conj(s_3_3)) + mag(s_3_4*s_4_3))
  let mu_min_by_end[1] = vecmin(mu_end)
  let mu_rf_by_end[1] = vecmin(mu_end + below_rf)
end
destroy all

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
