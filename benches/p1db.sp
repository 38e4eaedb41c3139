* p1db: input 1 dB compression point of lna20 at 19.7, 20.35 and 21.0 GHz, fed directly and through supply leads of 250 pH and 20 pH
* each supply end has its own supply source, drive, source and load, so that each climbs its
* own staircase; an end's suffix counts from 0 in the order of end_names in the control script,
* and its emf is v(drive<suffix>) times a unit sine at v(ghz), both set by that script

* direct supply
xdut0 rfin0 rfout0 vcc0 0 lna20
vsupply0 vcc0 0 dc {vdd}
vdrive0 drive0 0 dc 0
bsource0 emf0 0 v = v(drive0)*sin(2*pi*1e9*v(ghz)*time)
rsource0 emf0 rfin0 50
rload0 rfout0 0 50

* greatest supply impedance
xdut1 rfin1 rfout1 vcc1 0 lna20
vsupply1 supply1 0 dc {vdd}
rsupply1 supply1 lead1 0.5
lsupply1 lead1 vcc1 250p
vdrive1 drive1 0 dc 0
bsource1 emf1 0 v = v(drive1)*sin(2*pi*1e9*v(ghz)*time)
rsource1 emf1 rfin1 50
rload1 rfout1 0 50

* a 20 pH lead, whose resistance is scaled from 0.5 ohm at 250 pH; it resonates with the
* block's bypass capacitor near the band
xdut2 rfin2 rfout2 vcc2 0 lna20
vsupply2 supply2 0 dc {vdd}
rsupply2 supply2 lead2 0.04
lsupply2 lead2 vcc2 20p
vdrive2 drive2 0 dc 0
bsource2 emf2 0 v = v(drive2)*sin(2*pi*1e9*v(ghz)*time)
rsource2 emf2 rfin2 50
rload2 rfout2 0 50

vghz ghz 0 dc 20.35

* paused rises once the run passes v(checkpoint) cycles and stops it; moving the checkpoint
* keeps one breakpoint for the whole run, so no stop that the caller set is deleted
vcheckpoint checkpoint 0 dc 1
bpaused paused 0 v = time*1e9*v(ghz) > v(checkpoint) ? 1 : 0

.control
set num_threads=1
set numdgt=10

* supply ends, one name for each end above, in the order of their suffixes
setcs end_names = ( "direct supply" "supply impedance" "supply lead of 20 pH" )
let ends = $#end_names

* each end has its own supply source, so that the DC solver settles each on its own; an operating
* point where an end draws more than three times the direct end's supply current, or the direct end
* more than three times that end's (and 1 uA more), is a second solution that the solver found for
* one end (one was seen at slow_hot, the impedance-fed end's second stage collapsed and its supply
* current many times the direct end's), and the run then prints no figure, so that it fails; the
* bound lets the ends of a mismatch sample, whose devices draw apart, differ by several sigma; the
* analyses below start from the same state and take the same steps to their operating point
let op_apart = 1
let idd = vector(ends)
let idd_direct = 0
let idd_end = 0
let e = 0
let position = 0
op
let e = 0
while e < ends
  let idd[e] = abs(i(vsupply$&e))
  let e = e + 1
end
let op_apart = 0
let idd_direct = idd[0]
let e = 1
while e < ends
  let idd_end = idd[e]
  if (idd_end gt (3*idd_direct + 1e-6)) or (idd_direct gt (3*idd_end + 1e-6))
    let op_apart = 1
    let position = e + 1
    echo "operating points of the two ends apart: $&idd_direct A direct supply, $&idd_end A $end_names[$&position]"
  end
  let e = e + 1
end
destroy all
set polydegree=3
option noinit

* staircase of available power in dBm, level 0 being the small-signal reference
let levels = 36
let slots = levels + 1
let power = vector(slots) - 31
let power[0] = -40
let emf = sqrt(8*50*1e-3*10^(power/10))

* checks in cycles of the drive
let samples = 30
let check_cycles = 10
let span_checks = 2
let settle_db = 0.003
let coarse_db = 0.02
let band_db = 0.1
let noise_db = 0.001
let jitter_db = 0.004
let jitter_checks = 10
let ratio_max = 0.9
let near_db = 0
let far_db = 0.5
let settle_first = 0.5e-9
let settle_limit = 40e-9
let shape_first = 7
let shape_db = 0.01
let shape_min_db = 0.02
let factor_max = 4

* loop state lives in the constants plot, so that it outlives the transient plots; the vectors
* of ends are in the order of end_names, and drop and tight hold one staircase per end
let k = vector(ends)
let top = vector(ends)
let start = vector(ends)
let visits = vector(ends)
let crossing = vector(ends)
let ip1db = vector(ends)
let done = vector(ends)
let reference = vector(ends)
let estimate = vector(ends)
let estimated = vector(ends)
let drop = vector(ends*slots)
let tight = vector(ends*slots)
let block = vector(ends)
let shape = vector(1)
let shape_value = 0
let shape_last = 0
let calibrated = 0
let history = 0
let limit_checks = 0
let visits_limit = 0
let e = 0
let n = 0
let level = 0
let slot = 0
let first = 0
let amplitude = 0
let reading = 0
let quick = 0
let decided = 0
let value = 0
let stride = 1
let low = 0
let middle = 0
let rise_first = 0
let rise_last = 0
let ratio = 0
let lag = 0
let base = 0
let factor = 0
let shaped = 0
let copy = 0
let valid = 0
let guess = 0
let next = 0
let below = 0
let above = 0
let under = 0
let over = 0
let level_emf = 0
let failed = 0
let ip1db_end = 0
let ip1db_min = 1e30
let measured = 0
let searches = 0
let e = 0
while e < ends
  save rfout$&e
  let e = e + 1
end
save paused
stop when v(paused) > 0.5

* the drift is thermal, so the shape of one settled level serves every end at every frequency
let shape = vector(ceil(settle_limit*21e9/check_cycles) + 2)*0

foreach ghz 19.7 20.35 21.0
  let frequency = $ghz*1e9
  alter vghz dc = $ghz

  let period = 1/frequency
  let tstep = period/samples
  let limit_checks = ceil(settle_limit*frequency/check_cycles)
  let lag = 2*span_checks
  let history = limit_checks + 1
  let visits_limit = 2*slots
  let tstop = (ceil(settle_first*frequency) + visits_limit*limit_checks*check_cycles)*period
  let k = vector(ends)*0
  let top = vector(ends)*0
  let start = vector(ends)*0 + ceil(settle_first*frequency)
  let visits = vector(ends)*0 + 1
  let crossing = vector(ends)*0 - 1
  let ip1db = vector(ends)*0 + 1e30
  let done = vector(ends)*0
  let estimated = vector(ends)*0
  let drop = vector(ends*slots)*0
  let tight = vector(ends*slots)*0
  let block = vector(ends*history)*0
  let failed = 0
  let searches = searches + ends

  * the run pauses every check_cycles to read every end, and an end steps to its next level while it is paused
  let check = start[0] + check_cycles
  let level_emf = emf[0]
  let e = 0
  while e < ends
    alter vdrive$&e dc = $&level_emf
    let e = e + 1
  end
  let pause = check + 0.1
  alter vcheckpoint dc = $&pause
  tran $&tstep $&tstop 0 $&tstep
  set raw = $curplot

  while failed = 0
    if time[length(time) - 1] < check*period
      echo "p1db: the run at $ghz GHz ended at check $&check"
      let failed = 1
      break
    end

    let e = 0
    while e < ends
      if done[e] = 0
        * fundamental over the last span_checks of the level, resampled onto a uniform grid; cubic,
        * because linear resampling loses about 0.02 dB at 40 points per cycle
        let first = check - span_checks*check_cycles
        if first < start[e]
          let first = start[e]
        end
        setplot new
        set window = $curplot
        let t = first*period + tstep*vector((check - first)*samples)
        setscale t
        let phase = 2*pi*frequency*t
        let wave = interpolate({$raw}.rfout$&e)
        let amplitude = 2*sqrt(mean(wave*cos(phase))^2 + mean(wave*sin(phase))^2)
        setplot $raw
        destroy $window
        let reading = 20*log10(amplitude)

        let n = (check - start[e])/check_cycles
        let level = k[e]
        let slot = e*history + n
        let block[slot] = reading
        let decided = 0
        let stride = 1

        * decided is 1 for a level passed or taken coarse, 2 for a settled one

        * a level visited for the first time and read far from -1 dB is passed after one check,
        * two levels at a time while the drop is small
        if (level > top[e]) & (n = 1)
          let quick = reading - reference[e] - (power[level] - power[0])
          if quick > near_db - 1
            let decided = 1
            let value = reading
            if quick > -far_db
              let stride = 2
            end
          end
        end

        * a new level whose drop is short of the band and still shrinking can only settle short
        * of it, so it is passed after a span
        if (decided = 0) & (level > top[e]) & (n = 2*span_checks)
          let quick = reading - reference[e] - (power[level] - power[0])
          if (quick > band_db - 1) & (reading > block[slot - span_checks] + noise_db)
            let decided = 1
            let value = reading
          end
        end

        * any other level settles with the gain drift of self-heating, about 5 ns; its reading is
        * extrapolated from three blocks a span apart as a single exponential, and is taken when two
        * extrapolations in a row agree. Changes at noise level need no extrapolation. A level read
        * clearly short of -1 dB on its first visit is taken to coarse_db and cannot bound the -1 dB point.
        if (decided = 0) & (n >= 3*span_checks)
          let low = block[slot - 2*span_checks]
          let middle = block[slot - span_checks]
          let rise_first = middle - low
          let rise_last = reading - middle
          let valid = 0
          let shaped = 0
          if (abs(rise_first) < noise_db) & (abs(rise_last) < noise_db)
            let valid = 1
            let guess = reading
          else
            if (rise_first*rise_last > 0) & (abs(rise_last) < ratio_max*abs(rise_first))
              let ratio = rise_last/rise_first
              let valid = 1
              let guess = reading + rise_last*ratio/(1 - ratio)
            end
          end

          * the timestep leaves a jitter of a few mdB on a reading, mostly through the supply
          * lead, so a late level whose rises differ in sign within the jitter takes the mean of its
          * last readings
          if (valid = 0) & (n >= jitter_checks) & (abs(rise_first) < jitter_db) & (abs(rise_last) < jitter_db)
            let valid = 1
            let guess = mean(block[slot - 2*span_checks, slot])
          end

          * the drift does not decay as one exponential, so once a level has settled, later levels
          * are extrapolated with the shape of that level's drift over the same checks
          if (calibrated = 1) & (level > 0) & (n >= shape_first) & (n <= shape_last)
            let base = shape[n] - shape[n - lag]
            if abs(base) > shape_db
              let factor = (shape_value - shape[n])/base
              if abs(factor) < factor_max
                let valid = 1
                let shaped = 1
                let guess = reading + factor*(reading - block[slot - lag])
              end
            end
          end

          if (valid = 1) & (estimated[e] = 1)
            let quick = guess - reference[e] - (power[level] - power[0])
            if abs(guess - estimate[e]) < settle_db
              let decided = 2
              let value = guess
            else
              if (level > top[e]) & (abs(guess - estimate[e]) < coarse_db) & (quick > band_db - 1)
                let decided = 1
                let value = guess
              end
            end
          end
          let estimate[e] = guess
          let estimated[e] = valid
        end

        if decided > 0
          if level = 0
            let reference[e] = value
          end
          let slot = e*slots + level
          let drop[slot] = value - reference[e] - (power[level] - power[0])
          let tight[slot] = decided - 1

          * the first level settled from a clear drift gives the shape
          if (decided = 2) & (shaped = 0) & (calibrated = 0) & (level > 0) & (n >= shape_first)
            if abs(block[e*history + shape_first] - block[e*history + shape_first - lag]) > shape_min_db
              let copy = 1
              while copy <= n
                let shape[copy] = block[e*history + copy]
                let copy = copy + 1
              end
              let shape_value = value
              let shape_last = n
              let calibrated = 1
            end
          end

          if level > top[e]
            let top[e] = level
          end
          let next = top[e] + stride
          if (next > levels) & (top[e] < levels)
            let next = levels
          end

          * -1 dB point between the lowest tight level at or below -1 dB and the tight level under
          * it; a level under it that was only passed is visited again
          if (tight[slot] = 1) & (drop[slot] <= -1) & ((crossing[e] < 0) | (level < crossing[e]))
            let crossing[e] = level
          end
          while crossing[e] > 0
            let above = crossing[e]
            let below = above - 1
            let over = e*slots + above
            let under = e*slots + below
            if tight[under] = 0
              let next = below
              break
            end
            if drop[under] > -1
              let ip1db[e] = power[below] + (power[above] - power[below])*(-1 - drop[under])/(drop[over] - drop[under])
              break
            end
            let crossing[e] = below
          end

          if (ip1db[e] < 1e29) | (next > levels)
            let done[e] = 1
          else
            let visits[e] = visits[e] + 1
            if visits[e] > visits_limit
              echo "p1db: more than $&visits_limit levels visited at $ghz GHz"
              let failed = 1
              break
            end
            let k[e] = next
            let start[e] = check
            let estimated[e] = 0
            let level_emf = emf[next]
            alter vdrive$&e dc = $&level_emf
          end
        else
          if n >= limit_checks
            let position = e + 1
            echo "p1db: level $&level at $ghz GHz did not settle, $end_names[$&position]"
            let failed = 1
            break
          end
        end
      end
      let e = e + 1
    end

    if mean(done) = 1
      break
    end
    if failed = 0
      let check = check + check_cycles
      let pause = check + 0.1
      alter vcheckpoint dc = $&pause
      resume
    end
  end

  if failed = 0
    let e = 0
    while e < ends
      let ip1db_end = ip1db[e]
      let position = e + 1
      if ip1db_end < 1e29
        let measured = measured + 1
        echo "p1db: $ghz GHz, $end_names[$&position]: $&ip1db_end dBm"
        if ip1db_end < ip1db_min
          let ip1db_min = ip1db_end
        end
      else
        echo "p1db: no 1 dB compression at $ghz GHz, $end_names[$&position]"
      end
      let e = e + 1
    end
  end
  destroy all
end

* a block that never compresses by 1 dB in the staircase gets no figure, so its run fails
if op_apart = 0
  if measured = searches
    let ip1db_min_dbm = ip1db_min
    print ip1db_min_dbm
  end
end
.endc
.end
