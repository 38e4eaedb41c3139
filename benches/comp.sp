* comp: gain compression of lna20 at one input level after a short transient, fed directly and through the greatest
* supply impedance, and the input 1 dB compression point that it estimates
xdut rfin rfout vcc 0 lna20
xdutz rfinz rfoutz vccz 0 lna20
vsupply vcc 0 dc {vdd}
vsupplyz supplyz 0 dc {vdd}
rsupply supplyz supply 0.5
lsupply supply vccz 250p

* -19 dBm of available power from 50 ohm is 71.0 mV of emf
vsource emf 0 dc 0 ac 1 sin(0 71.0m 20.35g)
vsourcez emfz 0 dc 0 ac 1 sin(0 71.0m 20.35g)
rsource emf rfin 50
rsourcez emfz rfinz 50
rload rfout 0 50
rloadz rfoutz 0 50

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
set polydegree=3
option noinit

* constants and results live in the constants plot, so that they outlive the analyses' plots
let frequency = 20.35e9
let emf = 71.0e-3
let cycles = 20
let period = 1/frequency
let tstep = period/20
let small = vector(2)
let large = vector(2)
let tend = 0

* small-signal gain of each end
ac lin 1 20.35e9 20.35e9
let small[0] = mag(v(rfout))
let small[1] = mag(v(rfoutz))
destroy all

* fundamental over the last cycles of 4 ns of drive, resampled onto a uniform grid
tran $&tstep 4n 0 $&tstep
set raw = $curplot
let tend = time[length(time) - 1]
setplot new
set window = $curplot
let t = tend - cycles*period + period/30*vector(cycles*30)
setscale t
let phase = 2*pi*frequency*t
let wave = interpolate({$raw}.rfout)
let large[0] = 2*sqrt(mean(wave*cos(phase))^2 + mean(wave*sin(phase))^2)/emf
let wave = interpolate({$raw}.rfoutz)
let large[1] = 2*sqrt(mean(wave*cos(phase))^2 + mean(wave*sin(phase))^2)/emf
setplot $raw
destroy $window
destroy all

* the worse of the two ends, and the input 1 dB point that it gives when the compression in dB
* grows in proportion to the input power, as it does below the 1 dB point (the cube term of a
* weak nonlinearity); a point that gains under drive gives no estimate
if op_apart = 0
  if (vecmin(large) > 0) & (vecmin(small) > 0) & (tend > 3.99e-9)
    let compression_db = vecmax(20*log10(small/large))
    print compression_db
    if compression_db > 0
      let ip1db_estimate_dbm = -19 - 10*log10(compression_db)
      print ip1db_estimate_dbm
    end
  end
end
.endc
.end
