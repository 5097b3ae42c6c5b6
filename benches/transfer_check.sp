Codes of four burst amplitudes for the model's transfer curve
.include ip/esd_tdc.spice
.include benches/board.inc
.save v(spare12) v(spare13) v(spare14) v(spare21) v(spare23) v(spare24)
.save v(spare31) v(spare32) v(spare34) v(spare41) v(spare42) v(spare43)

.control
compose target values 0.9 1.1 1.6 2.275
let half_logic = logic_level / 2
let drive = 0
let pin = 0
let code = 0
let level = 0
let unresolved = 0

foreach polarity 1 -1
  if $polarity gt 0
    set tag = pos
  else
    set tag = neg
  end

  * Scale each copy's source by the pin gain of the trip deck
  * The pin amplitude is printed and the model is run at that amplitude, so no trim is needed.
  let gain = 1.052 + 0.112 * ($polarity lt 0)
  foreach k 1 2 3 4
    let drive = $polarity * target[$k - 1] * gain
    alter @v.xb{$k}.vburst_vdd[sin] = [ 0 $&drive 250meg 5n 5e7 ]
  end
  destroy all
  tran 20p 45n 0 150p
  let last = length(time) - 1

  * Read the whole code of every copy
  * Copy k brings out its own channel on code k and the others on its spare nets.
  foreach k 1 2 3 4
    let pin = vecmax(v(vdd$k)) - v(vdd$k)[0]
    let code = 0
    let unresolved = 0
    foreach j 1 2 3 4
      if $k = $j
        let level = v(code$k)[last]
      else
        let level = v(spare{$k}{$j})[last]
      end
      let code = code + (level gt half_logic) * 2 ^ ($j - 1)
      let unresolved = unresolved + (abs(level - half_logic) lt half_logic / 2)
    end
    if unresolved gt 0
      echo "error: a code output of copy $k is between logic levels"
    else
      echo "amplitude_{$tag}_{$k}_v = $&pin"
      echo "code_{$tag}_{$k} = $&code"
    end
  end
end
.endc
.end
