* Burst cases of the channel 1 board at 0.7 and 1.3 V, inside .control
* The deck sets bench_name, and case_names to 1 for a figure name per case or 0 for one name.

compose on_vdd values 1 1 0 0
compose negative values 0 1 0 1
let polarity = 1 - 2 * negative
compose amplitude values 0 0 0 0
compose error values 0 0 0 0
compose state values 0 0 0 0
let half_logic = logic_level / 2

* Guess the source to pin gain from the sign of the first rise
* A burst that dips first reaches its largest rise half a period later, 10% lower.
let rises_first = (polarity * (2 * on_vdd - 1)) gt 0
let gain = 1.052 + 0.112 * (1 - rises_first)
let worst = 1
let unresolved = 0
let judged = 0
let pin = 0

foreach level 0.7 1.3
  if $level = 0.7
    set tag = "0p7"
  else
    set tag = "1p3"
  end
  let target = $level

  * Trim each copy's source until its pin amplitude is within 0.8%, at most 4 runs
  let trial = 0
  while trial lt 4
    let trial = trial + 1
    foreach k 1 2 3 4
      let drive = target * gain[$k - 1] * polarity[$k - 1]
      let drive_vdd = drive * on_vdd[$k - 1]
      let drive_vss = drive * (1 - on_vdd[$k - 1])
      alter @v.xb{$k}.vburst_vdd[sin] = [ 0 $&drive_vdd 250meg 5n 5e7 ]
      alter @v.xb{$k}.vburst_vss[sin] = [ 0 $&drive_vss 250meg 5n 5e7 ]
    end
    echo $bench_name: source gains $&gain
    destroy all
    tran 20p 100n 0 150p
    let last = length(time) - 1
    let unresolved = 0
    foreach k 1 2 3 4
      let amplitude[$k - 1] = vecmax(v(vdd$k)) - v(vdd$k)[0]
      let error[$k - 1] = amplitude[$k - 1] / target - 1
      let gain[$k - 1] = gain[$k - 1] * target / amplitude[$k - 1]
      let code = v(code$k)[last]
      let state[$k - 1] = code gt half_logic
      let unresolved = unresolved + (abs(code - half_logic) lt half_logic / 2)
    end
    let worst = vecmax(abs(error))
    echo $bench_name: trial $&trial at $level V, amplitudes $&amplitude
    if worst lt 0.008
      break
    end
  end

  * Judge the last run only, and only if every amplitude held
  if worst gt 0.01
    echo "error: amplitude missed its target by $&worst at $level V"
  else
    if unresolved gt 0
      echo "error: a code output is between logic levels at $level V"
    else
      let k = 0
      foreach case vdd_pos vdd_neg vss_pos vss_neg
        let pin = amplitude[k]
        let judged = state[k]
        echo "amplitude_{$case}_{$tag}_v = $&pin"
        if case_names
          echo "{$case}_set_at_$tag = $&judged"
        else
          echo "set_at_$tag = $&judged"
        end
        let k = k + 1
      end
    end
  end
end
