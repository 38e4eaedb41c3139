* ind: inductance and Q at 20 GHz and self-resonance of the spirals, pads de-embedded
xdut la1 lb1 la2 lb2 la3 lb3 0 spirals
xopen oa1 ob1 oa2 ob2 oa3 ob3 0 spirals_core
i1 0 la1 dc 0 ac 1
i2 0 la2 dc 0 ac 0
i3 0 la3 dc 0 ac 0
io1 0 oa1 dc 0 ac 1
io2 0 oa2 dc 0 ac 0
io3 0 oa3 dc 0 ac 0
vb1 lb1 0 dc 0
vb2 lb2 0 dc 0
vb3 lb3 0 dc 0
vo1 ob1 0 dc 0
vo2 ob2 0 dc 0
vo3 ob3 0 dc 0

* equal dc returns at the driven nodes of both, so that they cancel in the difference
rd1 la1 0 1g
rd2 la2 0 1g
rd3 la3 0 1g
ro1 oa1 0 1g
ro2 oa2 0 1g
ro3 oa3 0 1g

.control
set num_threads=1
let omega = 2*pi*20e9
let q_min = 1e30
let srf_min = 1e30
let failed = 0

* one spiral at a time; the core alone is the open dummy whose admittance is removed
foreach spiral 1 2 3
  alter i1 acmag = 0
  alter i2 acmag = 0
  alter i3 acmag = 0
  alter io1 acmag = 0
  alter io2 acmag = 0
  alter io3 acmag = 0
  alter i$spiral acmag = 1
  alter io$spiral acmag = 1
  ac dec 400 1e9 500e9

  * a measure that fails leaves its negative start value, which marks the spiral as unmeasured
  let zre20 = -1
  let zim20 = -1
  let zim1 = -1
  let srf = -1
  let z = 1/(1/v(la$spiral) - 1/v(oa$spiral))
  let zre = real(z)
  let zim = imag(z)
  meas ac zim1 find zim at=1e9
  meas ac zre20 find zre at=20e9
  meas ac zim20 find zim at=20e9
  meas ac srf when zim=0 cross=1

  if (zre20 > 0) & (zim20 > 0) & (zim1 > 0) & (srf > 0)
    let l_ph = zim20/omega*1e12
    let l1g_ph = zim1/(2*pi*1e9)*1e12
    let q = zim20/zre20
    let srf_ghz = srf/1e9
    echo "l{$spiral}_ph = $&l_ph"
    echo "l{$spiral}_1g_ph = $&l1g_ph"
    echo "q{$spiral} = $&q"
    echo "srf{$spiral}_ghz = $&srf_ghz"
    if q < q_min
      let q_min = q
    end
    if srf_ghz < srf_min
      let srf_min = srf_ghz
    end
  else
    let failed = failed + 1
    echo "ind: spiral $spiral could not be measured"
  end
  destroy all
end

if failed = 0
  echo "q_min = $&q_min"
  echo "srf_min_ghz = $&srf_min"
end
.endc
.end
