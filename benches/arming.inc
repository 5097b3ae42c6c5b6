* Clear, release and burst of the arming benches

* supply, board ground and a positive-first burst on VDD
Vsupply supply board {vdd}
Vburst burst supply sin(0 0 250meg 6.5u 5e7)
Rvdd burst vdd 5
Rvss board 0 5

* Mark the burst start as a breakpoint, because the sine source sets none and a long
* step into the first peak can fail to converge.
Vmark mark 0 pwl(0 0 6.5u 0 6.51u 1)
Rmark mark 0 1meg

* self-test inputs held low
* Each input has a tie cell of its own, so the leaf benches can load each pin's wire
Xtie_testn testn vddl 0 sg13g2_tielo
Xtie_testp testp vddl 0 sg13g2_tielo
Xdut vdd 0 vddl clr code1 code2 code3 code4 testn testp esd_tdc

* Tighten chgtol to 1 fC, because the rst driver and the latches switch nodes that hold only a few fC.
* At the default 10 fC their truncation error was judged against 10 fC rather than their own charge,
* so 5 ns steps ran into the snap of rst and stopped on 'timestep too small' at some corners.
.option chgtol=1e-15

* clear level of 1.28 us through the standard cell, released at 1.5 us
Vvddl vddl 0 {vddl}
Vclear clear 0 pulse(0 {vddl} 0.2u 1n 1n 1.28u 1)
Rclear clear clear_in 1k
Xclear clr clear_in vddl 0 sg13g2_buf_1
Xload1 load1 code1 vddl 0 sg13g2_inv_1
Xload2 load2 code2 vddl 0 sg13g2_inv_1
Xload3 load3 code3 vddl 0 sg13g2_inv_1
Xload4 load4 code4 vddl 0 sg13g2_inv_1

* start with every latch set, so the clear has work to do
.ic v(xdut.q1)={vdd} v(xdut.xch1.qa)=0 v(xdut.q2)={vdd} v(xdut.xch2.qa)=0
.ic v(xdut.q3)={vdd} v(xdut.xch3.qa)=0 v(xdut.q4)={vdd} v(xdut.xch4.qa)=0

.save v(vdd) v(vddl) v(code1) v(code2) v(code3) v(code4)

.control
let target = 1.3 * 1.0
let gain = 1.05
let amplitude = 0
let error = 1

* trim the source until the pin amplitude is within 0.5%, at most 4 runs
let trial = 0
while trial lt 4
  let trial = trial + 1
  let source = target * gain
  alter @vburst[sin] = [ 0 $&source 250meg 6.5u 5e7 ]
  destroy all
  tran 20p 6.7u 0 5n
  let before = floor(mean(time le 6.49u) * length(time)) - 1
  let vdd_before = v(vdd)[before]
  let vdd_peak = vecmax(v(vdd) * (time ge 6.5u))
  let amplitude = vdd_peak - vdd_before
  let error = amplitude / target - 1
  let gain = gain * target / amplitude
  echo arming: trial $&trial source $&source V, pin amplitude $&amplitude V
  if abs(error) lt 0.005
    break
  end
end

* judge the last run only, and only if its amplitude held
if abs(error) gt 0.01
  echo "error: burst amplitude missed its target by $&error"
else
  let half_logic = v(vddl)[0] / 2
  let high = 0
  foreach k 1 2 3 4
    let state = v(code$k)[before]
    let high = high + (state gt half_logic)
  end
  let cleared = high eq 0
  let last = length(time) - 1
  let code1_end = v(code1)[last]
  let set = code1_end gt half_logic
  echo "amplitude_v = $&amplitude"
  echo "cleared_before_burst = $&cleared"
  echo "ch1_set = $&set"
end
.endc
