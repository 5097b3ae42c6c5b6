Supply order: the bank's supply settled with VDDL at 0, then VDDL ramped
.include ip/esd_tdc.spice

* Bank supply ramped in 10 us and settled, each rail through 5 Ohm
Vsupply supply board pwl(0 0 1.5u 0 11.5u {vdd})
Rvdd supply VDD 5
Rvss board 0 5

* Logic supply held at 0 for 5 us after the bank's ramp, then ramped in 5 us
* The clear, the test inputs and the code loads are kit cells on VDDL, so they
* come up with it, as on the chip.
Vvddl vddl_source 0 pwl(0 0 16.5u 0 21.5u {vddl})
Rvddl vddl_source VDDL 5
Xtie test VDDL 0 sg13g2_tielo
Xclear CLR test VDDL 0 sg13g2_buf_1
Xdut VDD 0 VDDL CLR CODE1 CODE2 CODE3 CODE4 test test esd_tdc
Xload1 load1 CODE1 VDDL 0 sg13g2_inv_1
Xload2 load2 CODE2 VDDL 0 sg13g2_inv_1
Xload3 load3 CODE3 VDDL 0 sg13g2_inv_1
Xload4 load4 CODE4 VDDL 0 sg13g2_inv_1

* Use the power-up bench's shunt and vntol, against timestep failures at regenerative flips,
* and the arming bench's chgtol of 1 fC, without which one mismatch sample at tt stopped on
* 'timestep too small' early in the ramp
.option rshunt=1e12 vntol=1e-5 chgtol=1e-15

.save v(VDD) v(VDDL) v(xdut.vddf) v(xdut.tp) v(xdut.rst)
.save v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4)

.control
tran 5n 24.5u 0 20n
let last = length(time) - 1
let reached = time[last]
if reached lt 24.4u
  echo "error: the transient stopped at $&reached s"
end

* Weigh each latch that is set before VDDL rises and each code output that is
* high once VDDL has settled, CODE1 as bit 0
let vddl_end = v(VDDL)[last]
let vddf_end = v(xdut.vddf)[last]
let before = (time ge 11.5u) * (time le 16.5u)
let settled = time ge 22u
let code = 0
let weight = 1
foreach k 1 2 3 4
  let latch_peak = vecmax(v(xdut.q$k) * before)
  let code_peak = vecmax(v(CODE$k) * settled)
  let bit = (latch_peak gt vddf_end / 2) + (code_peak gt vddl_end / 2) gt 0
  let code = code + weight * bit
  let weight = weight * 2
  echo supply_order: q$k before VDDL $&latch_peak V, CODE$k after $&code_peak V
end

* Record the test bus and the reset while VDDL was at 0
let tp_peak = vecmax(v(xdut.tp) * before)
let rst_peak = vecmax(v(xdut.rst) * before)
* Print the code only from a transient that reached its end, so a stopped run gives no figure
if reached ge 24.4u
  echo "code = $&code"
end
echo "tp_before_vddl_v = $&tp_peak"
echo "rst_before_vddl_v = $&rst_peak"
echo "vddl_end_v = $&vddl_end"
echo "vddf_end_v = $&vddf_end"
.endc
.end
