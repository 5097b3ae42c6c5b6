* Ramp from 0 V with no reset and ripple of the power-up benches

* Supply held at 0 V for 1.5 us, ramped in 10 us, then 100 mV ripple at 100 MHz
Vsupply supply board pwl(0 0 1.5u 0 11.5u {vdd})
Vripple vdd_in supply sin(0 0.1 100meg 11.5u)
Rvdd vdd_in VDD 5
Rvss board 0 5
* self-test inputs held low
* Each input has a tie cell of its own, so the leaf benches can load each pin's wire
Xtie_testn testn VDDL 0 sg13g2_tielo
Xtie_testp testp VDDL 0 sg13g2_tielo
Xdut VDD 0 VDDL CLR CODE1 CODE2 CODE3 CODE4 testn testp esd_tdc

* Logic supply, clear held low, code loads
Vvddl VDDL 0 {vddl}
Vclear clear_source 0 0
Rclear clear_source clear_in 1k
Xclear CLR clear_in VDDL 0 sg13g2_buf_1
Xload1 load1 CODE1 VDDL 0 sg13g2_inv_1
Xload2 load2 CODE2 VDDL 0 sg13g2_inv_1
Xload3 load3 CODE3 VDDL 0 sg13g2_inv_1
Xload4 load4 CODE4 VDDL 0 sg13g2_inv_1

* Relax reltol and add the shunt and vntol of the power-up bench, for the same reasons:
* 1,000 ripple cycles, and timestep failures at regenerative flips without them.
.option reltol=1e-3 rshunt=1e12 vntol=1e-5

.save v(VDDL) v(VDD) v(xdut.vddf) v(CODE1) v(CODE2) v(CODE3) v(CODE4)

.control
* Hold steps to 5 ns, at least two for each ripple cycle
tran 2n 21.5u 0 5n
echo ramp_ripple: transient done
let half_logic = v(VDDL)[0] / 2

* Weigh each code output that rose past half of VDDL at any time, CODE1 as bit 0
let code = 0
let weight = 1
foreach k 1 2 3 4
  let peak = vecmax(v(CODE$k))
  echo ramp_ripple: CODE$k peak $&peak V
  let code = code + weight * (peak gt half_logic)
  let weight = weight * 2
end
echo "code = $&code"

* Check that the ramp and the ripple reached the pins and the filtered rail
let ripple = time ge 12u
let ripple_peak = vecmax(v(VDD) * ripple)
let ripple_trough = vecmin(v(VDD) + 10 * (1 - ripple))
let ripple_pp = ripple_peak - ripple_trough
let last = length(time) - 1
let vddf_end = v(xdut.vddf)[last]
echo "ripple_pp_v = $&ripple_pp"
echo "vddf_end_v = $&vddf_end"
.endc
