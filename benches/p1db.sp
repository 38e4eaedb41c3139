* p1db: input 1 dB compression point of lna20 at 19.7, 20.35 and 21.0 GHz, fed directly and through the greatest supply impedance
xdut rfin rfout vcc 0 lna20
xdutz rfinz rfoutz vccz 0 lna20
vsupply vcc 0 dc {vdd}
rsupply vcc supply 0.5
lsupply supply vccz 250p

* source emf is v(drive) times a unit sine at v(ghz); the control script sets both
vghz ghz 0 dc 20.35
vdrive drive 0 dc 0
bsource emf 0 v = v(drive)*sin(2*pi*1e9*v(ghz)*time)
rsource emf rfin 50
rsourcez emf rfinz 50
rload rfout 0 50
rloadz rfoutz 0 50

* paused rises once the run passes v(checkpoint) cycles and stops it; moving the checkpoint
* keeps one breakpoint for the whole run, so no stop that the caller set is deleted
vcheckpoint checkpoint 0 dc 1
bpaused paused 0 v = time*1e9*v(ghz) > v(checkpoint) ? 1 : 0

.control
set num_threads=1
set numdgt=10
set polydegree=3
option noinit

* staircase of available power in dBm, level 0 being the small-signal reference
let levels = 36
let power = vector(levels + 1) - 31
let power[0] = -40
let emf = sqrt(8*50*1e-3*10^(power/10))

* settling and measurement in cycles of the drive
let samples = 30
let measure_cycles = 4
let check_cycles = 10
let settle_db = 0.003
let climb_db = 0.02
let settle_first = 5e-9
let settle_limit = 40e-9

* loop state lives in the constants plot, so that it outlives the transient plots
let drop_direct = vector(levels + 1)*0
let drop_supply = vector(levels + 1)*0
let tight = vector(levels + 1)*0
let reference_direct = 0
let reference_supply = 0
let now_direct = 0
let now_supply = 0
let previous_direct = 0
let previous_supply = 0
let drop_now = 0
let tolerance = 0
let needed = 0
let steady = 0
let steady_checks = 0
let settled = 0
let crossing_direct = 0
let crossing_supply = 0
let below = 0
let next = 0
let ip1db_direct = 0
let ip1db_supply = 0
let ip1db_min = 1e30
let measured = 0
save rfout rfoutz paused
stop when v(paused) > 0.5

foreach ghz 19.7 20.35 21.0
  let frequency = $ghz*1e9
  alter vghz dc = $ghz

  let period = 1/frequency
  let tstep = period/samples
  let limit_cycles = ceil(settle_limit*frequency)
  let visits_limit = 2*(levels + 1)
  let tstop = (ceil(settle_first*frequency) + visits_limit*limit_cycles)*period
  let tight = vector(levels + 1)*0
  let ip1db_direct = 1e30
  let ip1db_supply = 1e30
  let crossing_direct = -1
  let crossing_supply = -1
  let top = 0
  let visits = 1
  let failed = 0

  * the run pauses every check_cycles to measure, and the next level is set while it is paused
  let k = 0
  let level_start = 0
  let check = ceil(settle_first*frequency) + measure_cycles
  let previous_direct = -1
  let previous_supply = -1
  let steady_checks = 0
  let level_emf = emf[0]
  alter vdrive dc = $&level_emf
  let pause = check + 0.1
  alter vcheckpoint dc = $&pause
  tran $&tstep $&tstop 0 $&tstep
  set raw = $curplot

  while visits <= visits_limit
    if time[length(time) - 1] < check*period
      echo "p1db: the run at $ghz GHz ended at level $&k"
      let failed = 1
      break
    end

    * fundamental over the last measure_cycles, resampled onto a uniform grid; cubic,
    * because linear resampling loses about 0.02 dB at 40 points per cycle
    setplot new
    set window = $curplot
    let t = (check - measure_cycles)*period + tstep*vector(measure_cycles*samples)
    setscale t
    let phase = 2*pi*frequency*t
    let direct = interpolate({$raw}.rfout)
    let supply = interpolate({$raw}.rfoutz)
    let now_direct = 2*sqrt(mean(direct*cos(phase))^2 + mean(direct*sin(phase))^2)
    let now_supply = 2*sqrt(mean(supply*cos(phase))^2 + mean(supply*sin(phase))^2)
    setplot $raw
    destroy $window

    * the reference, a level visited again and a level that reads near -1 dB must move less
    * than settle_db in three checks in a row, because bias and temperature can pull the gain
    * in opposite directions and pass one check at the turn; the climb needs one check within climb_db
    let tolerance = climb_db
    let needed = 1
    if (k = 0) | (k < top)
      let tolerance = settle_db
      let needed = 3
    else
      if ip1db_direct > 1e29
        let drop_now = 20*log10(now_direct/reference_direct) - (power[k] - power[0])
        if drop_now < -0.9
          let tolerance = settle_db
          let needed = 3
        end
      end
      if ip1db_supply > 1e29
        let drop_now = 20*log10(now_supply/reference_supply) - (power[k] - power[0])
        if drop_now < -0.9
          let tolerance = settle_db
          let needed = 3
        end
      end
    end

    * an end whose -1 dB point is found no longer has to settle
    let steady = 0
    if (previous_direct > 0) & (previous_supply > 0)
      let steady = 1
      if (ip1db_direct > 1e29) & (abs(20*log10(now_direct/previous_direct)) >= tolerance)
        let steady = 0
      end
      if (ip1db_supply > 1e29) & (abs(20*log10(now_supply/previous_supply)) >= tolerance)
        let steady = 0
      end
    end
    let steady_checks = (steady_checks + 1)*steady
    let previous_direct = now_direct
    let previous_supply = now_supply

    if steady_checks >= needed
      if k = 0
        let reference_direct = now_direct
        let reference_supply = now_supply
      end
      let drop_direct[k] = 20*log10(now_direct/reference_direct) - (power[k] - power[0])
      let drop_supply[k] = 20*log10(now_supply/reference_supply) - (power[k] - power[0])
      let tight[k] = 0
      if needed = 3
        let tight[k] = 1
      end
      if k > top
        let top = k
      end

      * -1 dB point of each end between its lowest tight level at or below -1 dB and the tight
      * level under it; a level under it that settled only to climb_db is visited again
      let next = top + 1
      if ip1db_direct > 1e29
        if (tight[k] = 1) & (drop_direct[k] <= -1) & ((crossing_direct < 0) | (k < crossing_direct))
          let crossing_direct = k
        end
        while crossing_direct > 0
          let below = crossing_direct - 1
          if tight[below] = 0
            let next = below
            break
          end
          if drop_direct[below] > -1
            let ip1db_direct = power[below] + (power[crossing_direct] - power[below])*(-1 - drop_direct[below])/(drop_direct[crossing_direct] - drop_direct[below])
            break
          end
          let crossing_direct = below
        end
      end
      if ip1db_supply > 1e29
        if (tight[k] = 1) & (drop_supply[k] <= -1) & ((crossing_supply < 0) | (k < crossing_supply))
          let crossing_supply = k
        end
        while crossing_supply > 0
          let below = crossing_supply - 1
          if tight[below] = 0
            if below < next
              let next = below
            end
            break
          end
          if drop_supply[below] > -1
            let ip1db_supply = power[below] + (power[crossing_supply] - power[below])*(-1 - drop_supply[below])/(drop_supply[crossing_supply] - drop_supply[below])
            break
          end
          let crossing_supply = below
        end
      end
      if (ip1db_direct < 1e29) & (ip1db_supply < 1e29)
        break
      end
      if next > levels
        break
      end

      let k = next
      let visits = visits + 1
      let level_start = check
      let previous_direct = -1
      let previous_supply = -1
      let steady_checks = 0
      let level_emf = emf[k]
      alter vdrive dc = $&level_emf
    else
      if check - level_start >= limit_cycles
        echo "p1db: level $&k at $ghz GHz did not settle"
        let failed = 1
        break
      end
    end

    let check = check + check_cycles
    let pause = check + 0.1
    alter vcheckpoint dc = $&pause
    resume
  end
  if visits > visits_limit
    echo "p1db: more than $&visits_limit levels visited at $ghz GHz"
    let failed = 1
  end

  if failed = 0
    if ip1db_direct < 1e29
      let measured = measured + 1
      echo "p1db: $ghz GHz, direct supply: $&ip1db_direct dBm"
      if ip1db_direct < ip1db_min
        let ip1db_min = ip1db_direct
      end
    else
      echo "p1db: no 1 dB compression at $ghz GHz, direct supply"
    end
    if ip1db_supply < 1e29
      let measured = measured + 1
      echo "p1db: $ghz GHz, supply impedance: $&ip1db_supply dBm"
      if ip1db_supply < ip1db_min
        let ip1db_min = ip1db_supply
      end
    else
      echo "p1db: no 1 dB compression at $ghz GHz, supply impedance"
    end
  end
  destroy all
end

* a block that never compresses by 1 dB in the staircase gets no figure, so its run fails
if measured = 6
  let ip1db_min_dbm = ip1db_min
  print ip1db_min_dbm
end
.endc
.end
