* Self-test of every channel, each path then cleared
* The deck includes the netlists, and this file places the IP as Xdut.

* supply and board ground, each through 5 Ohm
Vsupply supply board {vdd}
Rvdd supply vdd 5
Rvss board 0 5

* logic supply, clear and self-test drivers, code loads
* Each test input is a 200 ns pulse (ten cycles of the 50 MHz sequencer clock). Each clear
* comes 5 us after its test pulse ends, when the tap has decayed below the sensing threshold.
Vvddl vddl 0 {vddl}
Vtestn testn_in 0 pulse(0 {vddl} 0.5u 1n 1n 200n 1)
Vtestp testp_in 0 pulse(0 {vddl} 7.5u 1n 1n 200n 1)
Vclear clear 0 pwl(0 0 5.7u 0 5.701u {vddl} 6.98u {vddl} 6.981u 0 12.7u 0 12.701u {vddl} 13.98u {vddl} 13.981u 0)
Rtestn testn_in testn_drive 1k
Rtestp testp_in testp_drive 1k
Rclear clear clear_in 1k
Xtestn testn testn_drive vddl 0 sg13g2_buf_1
Xtestp testp testp_drive vddl 0 sg13g2_buf_1
Xclear clr clear_in vddl 0 sg13g2_buf_1
Xload1 load1 code1 vddl 0 sg13g2_inv_1
Xload2 load2 code2 vddl 0 sg13g2_inv_1
Xload3 load3 code3 vddl 0 sg13g2_inv_1
Xload4 load4 code4 vddl 0 sg13g2_inv_1

Xdut vdd 0 vddl clr code1 code2 code3 code4 testn testp esd_tdc

* Tighten chgtol to 1 fC, as in the arming benches, for the fast nodes of the shifters
.option chgtol=1e-15

* start with every latch clear
.nodeset v(xdut.rst)=0 v(xdut.por)=0 v(xdut.vddf)={vdd}
.ic v(xdut.xch1.qa)={vdd} v(xdut.q1)=0 v(xdut.xch2.qa)={vdd} v(xdut.q2)=0
.ic v(xdut.xch3.qa)={vdd} v(xdut.q3)=0 v(xdut.xch4.qa)={vdd} v(xdut.q4)=0

.save v(vddl) v(testn) v(testp) v(code1) v(code2) v(code3) v(code4)

.control
tran 1n 14.3u 0 5n

* count the codes that are high at each read
let half_logic = v(vddl)[0] / 2
compose reads values 0.45u 1.0u 7.3u 8.0u 14.3u
let counts = vector(5)
let index = 0
while index lt 5
  let read_time = reads[index]
  let high = 0
  foreach k 1 2 3 4
    let state = v(code$k)[floor(mean(time le read_time) * length(time)) - 1]
    let high = high + (state gt half_logic)
  end
  let counts[index] = high
  let index = index + 1
end
let before = counts[0]
let n_set = counts[1]
let n_cleared = counts[2]
let p_set = counts[3]
let p_cleared = counts[4]

* delay from each test input to the rise of CODE4
meas tran n_last when v(code4)=half_logic rise=1 from=0.5u to=1u
meas tran p_last when v(code4)=half_logic rise=1 from=7.5u to=8u
let n_delay = (n_last - 0.5u) * 1e9
let p_delay = (p_last - 7.5u) * 1e9

echo "set_before_test = $&before"
echo "n_set = $&n_set"
echo "n_cleared = $&n_cleared"
echo "p_set = $&p_set"
echo "p_cleared = $&p_cleared"
echo "n_delay_ns = $&n_delay"
echo "p_delay_ns = $&p_delay"
.endc
