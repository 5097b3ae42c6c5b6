* Board of one drawn channel, bursts at 0.7 and 1.3 times its nominal trip point
* The deck sets .csparam channel and nominal, and case_names to 1 for a figure name
* per case or 0 for one name printed once a case. It places copies Xc1 to Xc4 of
* its channel at its top level, on nodes vddK vddfK 0 rstK porK qK vddl tnK tpK of board XbK.
.include ip/tdc_rail.spice
.include ip/tdc_lshift.spice
.include ip/tdc_obuf.spice
.include ip/tdc_test.spice

* Neighbours of one channel copy, supply, ground return and burst sources
* Vburst_vdd is in series with VDD, Vburst_vss in series with the board ground.
* A positive Vburst_vss lifts the VSS pin (node 0) above the board.
.subckt ch_board vdd vddl clear code vddf rst por q tn tp
Vsupply supply board {vdd}
Vburst_vdd burst_vdd supply SIN(0 0 250meg 5n 5e7)
Rvdd burst_vdd vdd 5
Vburst_vss burst_vss board SIN(0 0 250meg 5n 5e7)
Rvss burst_vss 0 5

Xrail vdd 0 vddf tdc_rail
Xlshift vddf vddl 0 clr rst por tdc_lshift
Xobuf vddl 0 q code tdc_obuf
Xtest vddl 0 test test tn tp tdc_test

* One channel's share of the macro's top-level wires, from `make wire-loads` (flat extraction
* of the drawn macro less the leaves' own, capacitance only): a quarter of each bus, and the
* whole of the channel's own q wire. The other three channels' gates on the buses are not here.
Cw_vddf vddf 0 20f   ; a quarter of the 80.0 fF vddf bus
Cw_q q 0 3f          ; the channel's latch output to its buffer, 3.1 fF
Cw_rst rst 0 34f     ; a quarter of the 134.3 fF reset bus
Cw_por por 0 36f     ; a quarter of the 142.7 fF power-on bus
Cw_tn tn 0 23f       ; a quarter of the 91.9 fF self-test bus of the NMOS paths
Cw_tp tp 0 19f       ; a quarter of the 75.5 fF self-test bus of the PMOS paths

* Clear driver, self-test inputs held low and code load on VDDL
Rclear clear clear_in 1k
Xclear clr clear_in vddl 0 sg13g2_buf_1
Xtie test vddl 0 sg13g2_tielo
Xload load code vddl 0 sg13g2_inv_1
.ends ch_board

Vvddl vddl 0 {vddl}
Vclear clear 0 0
.csparam logic_level={vddl}

* One board for each case: vdd_pos, vdd_neg, vss_pos, vss_neg
Xb1 vdd1 vddl clear code1 vddf1 rst1 por1 q1 tn1 tp1 ch_board
Xb2 vdd2 vddl clear code2 vddf2 rst2 por2 q2 tn2 tp2 ch_board
Xb3 vdd3 vddl clear code3 vddf3 rst3 por3 q3 tn3 tp3 ch_board
Xb4 vdd4 vddl clear code4 vddf4 rst4 por4 q4 tn4 tp4 ch_board
.save v(vdd1) v(vdd2) v(vdd3) v(vdd4) v(code1) v(code2) v(code3) v(code4)

.nodeset v(rst1)=0 v(por1)=0 v(vddf1)={vdd}
.nodeset v(rst2)=0 v(por2)=0 v(vddf2)={vdd}
.nodeset v(rst3)=0 v(por3)=0 v(vddf3)={vdd}
.nodeset v(rst4)=0 v(por4)=0 v(vddf4)={vdd}

* Start every latch clear
.ic v(xc1.qa)={vdd} v(q1)=0 v(xc2.qa)={vdd} v(q2)=0
.ic v(xc3.qa)={vdd} v(q3)=0 v(xc4.qa)={vdd} v(q4)=0

.control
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
  let target = $level * nominal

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
    echo "burst of channel $&channel, source gains $&gain"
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
    echo "burst of channel $&channel, trial $&trial at $&target V, amplitudes $&amplitude"
    if worst lt 0.008
      break
    end
  end

  * Judge the last run only, and only if every amplitude held
  if worst gt 0.01
    echo "error: amplitude missed its target by $&worst at $&target V"
  else
    if unresolved gt 0
      echo "error: a code output is between logic levels at $&target V"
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
.endc
