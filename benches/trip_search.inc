* Trip bisection of four copies, burst shape from burst_frequency and burst_damping, bracket
* from trip_low to trip_high times nominal at the pins in trip_steps halvings
.control
compose trip values 1.0 1.2 1.45 1.75
let steps = trip_steps
let max_step = 150p * 250meg / burst_frequency
let reached = 0
let failed = 0

* Read 40 ns into the benches' burst, or two decay times for a slower decay
* The later peaks of a slowly decaying burst can still set a channel, so the read waits until the
* envelope has fallen to the same 14% as the benches' burst at 40 ns.
let stop = 45n
if 5n + 2 / burst_damping gt stop
  let stop = 5n + 2 / burst_damping
end
let half_logic = logic_level / 2
compose low values 0 0 0 0
compose high values 0 0 0 0
compose low_pin values 0 0 0 0
compose high_pin values 0 0 0 0
compose low_seen values 0 0 0 0
compose high_seen values 0 0 0 0
let pin = 0
let trial = 0
let bad = 0

foreach polarity 1 -1

  * Bracket trip_low to trip_high times nominal at the pins
  * The largest rise comes a quarter period after the start, or three quarters when the burst dips first.
  let quarters = 1 + 2 * ($polarity lt 0)
  let gain = exp(quarters * burst_damping / (4 * burst_frequency))
  let low = trip_low * trip * gain
  let high = trip_high * trip * gain
  let low_seen = 0 * trip
  let high_seen = 0 * trip
  let low_pin = 0 * trip
  let high_pin = 0 * trip

  * Halve every copy's bracket in one run a step
  let trial = 0
  while trial lt steps
    let trial = trial + 1
    foreach k 1 2 3 4
      let drive = $polarity * (low[$k - 1] + high[$k - 1]) / 2
      alter @v.xb{$k}.vburst_vdd[sin] = [ 0 $&drive $&burst_frequency 5n $&burst_damping ]
    end
    * Reading at 55 ns in place of 45 ns gave the same trip points at tt.
    * A transient that stops short leaves reached below stop, and the polarity then prints no figure.
    destroy all
    let reached = 0
    tran 20p $&stop 0 $&max_step
    let last = length(time) - 1
    let reached = time[last]
    if reached lt stop * 0.999
      echo "error: the transient of step $&trial stopped at $&reached s"
      let failed = failed + 1
    end
    foreach k 1 2 3 4
      let pin = vecmax(v(vdd$k)) - v(vdd$k)[0]
      let middle = (low[$k - 1] + high[$k - 1]) / 2
      if v(code$k)[last] gt half_logic
        let high[$k - 1] = middle
        let high_pin[$k - 1] = pin
        let high_seen[$k - 1] = 1
      else
        let low[$k - 1] = middle
        let low_pin[$k - 1] = pin
        let low_seen[$k - 1] = 1
      end
    end
    echo step $&trial of polarity $polarity: set $&high_seen clear $&low_seen
  end

  * Report the pin amplitude midway between the last clear and the last set run
  let result = (low_pin + high_pin) / 2
  let bad = failed
  foreach k 1 2 3 4
    if low_seen[$k - 1] * high_seen[$k - 1] = 0
      echo "error: channel $k trip point is outside the bracket for polarity $polarity"
      let bad = bad + 1
    end
  end
  if bad = 0
    foreach k 1 2 3 4
      let pin = result[$k - 1]
      echo "ch{$k}_v = $&pin"
    end
  end
end
.endc
