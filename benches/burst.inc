* Burst at 0.7 and 1.3 times each trip point

.include benches/board.inc
.include build/benches/vds_save.inc

* Loosen vntol to 10 uV, as in the power-up benches. At the default 1 uV the largest burst's
* first cycle stopped on 'timestep too small' at two crossings on 1.65 V.
.options vntol=1e-5

.control
compose trip values 1.0 1.2 1.45 1.75
compose amplitude values 0 0 0 0
compose error values 0 0 0 0
compose state values 0 0 0 0
compose applied values 0 0 0 0
let half_logic = logic_level / 2
let on_vdd = burst_on_vdd
let on_vss = 1 - burst_on_vdd

* Guess the source to pin gain from the sign of the first rise
* A burst that dips first reaches its largest rise half a period later, 10% lower.
let rises_first = (burst_sign * (2 * burst_on_vdd - 1)) gt 0
let gain = unitvec(4) * (1.052 + 0.112 * (1 - rises_first))
let worst = 1
let unresolved = 0
let pin = 0
let judged = 0

foreach level 0.7 1.3
  if $level = 0.7
    set tag = "0p7"
  else
    set tag = "1p3"
  end
  let target = trip * $level

  * Trim each copy's source until its pin amplitude is within 0.8%, at most 4 runs
  let trial = 0
  while trial lt 4
    let trial = trial + 1
    foreach k 1 2 3 4
      let drive = target[$k - 1] * gain[$k - 1] * burst_sign
      let applied[$k - 1] = drive
      let drive_vdd = drive * on_vdd
      let drive_vss = drive * on_vss
      alter @v.xb{$k}.vburst_vdd[sin] = [ 0 $&drive_vdd 250meg 5n 5e7 ]
      alter @v.xb{$k}.vburst_vss[sin] = [ 0 $&drive_vss 250meg 5n 5e7 ]
    end
    destroy all
    tran 20p 100n 0 150p
    let last = length(time) - 1
    let unresolved = 0
    foreach k 1 2 3 4
      let amplitude[$k - 1] = vecmax(v(vdd$k)) - v(vdd$k)[0]
      let error[$k - 1] = amplitude[$k - 1] / target[$k - 1] - 1
      let gain[$k - 1] = gain[$k - 1] * target[$k - 1] / amplitude[$k - 1]
      let code = v(code$k)[last]
      let state[$k - 1] = code gt half_logic
      let unresolved = unresolved + (abs(code - half_logic) lt half_logic / 2)
    end
    let worst = vecmax(abs(error))
    echo trial $&trial at $level of the trip points: amplitudes $&amplitude
    if worst lt 0.008
      break
    end
  end

  * Judge the last run only, and only if every amplitude held
  if worst gt 0.01
    echo "error: amplitude missed its target by $&worst at $level of the trip points"
  else
    if unresolved gt 0
      echo "error: a code output is between logic levels at $level of the trip points"
    else
      foreach k 1 2 3 4
        let pin = amplitude[$k - 1]
        let drive = applied[$k - 1]
        let judged = state[$k - 1]
        echo "source_{$tag}_ch{$k}_v = $&drive"
        echo "amplitude_{$tag}_ch{$k}_v = $&pin"
        echo "set_at_$tag = $&judged"
      end
      if $level = 1.3
        .include build/benches/vds_peak.inc
        * Take the well current only while the pin is below VSS, because the junction's
        * displacement current flows at every edge of the burst.
        let below = v(vdd4) lt 0
        let well_peak = 1e3 * vecmax(abs(vwell4#branch) * below)
        let vdd_low = vecmin(v(vdd4))
        echo "vdd_min_v = $&vdd_low"
        echo "well_below_vss_ma = $&well_peak"
      end
    end
  end
end
.endc
