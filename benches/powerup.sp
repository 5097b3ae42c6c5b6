Power-up with no reset, fresh and after gating off a set state
.include ip/esd_tdc.spice

* fresh copy, held at 0 V until the common ramp
Vsup_fresh sup_fresh gnd_fresh pwl(0 0 11.5u 0 21.5u {vdd})
Vrip_fresh vdd_fresh_in sup_fresh sin(0 0.1 100meg 21.5u)
Rvdd_fresh vdd_fresh_in vdd_fresh 5
Rvss_fresh gnd_fresh 0 5
* self-test inputs held low
Xtie_fresh test_fresh vddl 0 sg13g2_tielo
Xfresh vdd_fresh 0 vddl clr code_fresh1 code_fresh2 code_fresh3 code_fresh4 test_fresh test_fresh esd_tdc

* gated copy, set at first, switched off in 1 us and held off for 10 us
Vsup_gated sup_gated gnd_gated pwl(0 {vdd} 0.5u {vdd} 1.5u 0 11.5u 0 21.5u {vdd})
Vrip_gated vdd_gated_in sup_gated sin(0 0.1 100meg 21.5u)
Rvdd_gated vdd_gated_in vdd_gated 5
Rvss_gated gnd_gated 0 5
* self-test inputs held low
Xtie_gated test_gated vddl 0 sg13g2_tielo
Xgated vdd_gated 0 vddl clr code_gated1 code_gated2 code_gated3 code_gated4 test_gated test_gated esd_tdc
.ic v(xgated.q1)={vdd} v(xgated.xch1.qa)=0 v(xgated.q2)={vdd} v(xgated.xch2.qa)=0
.ic v(xgated.q3)={vdd} v(xgated.xch3.qa)=0 v(xgated.q4)={vdd} v(xgated.xch4.qa)=0

* logic supply, clear held low, code loads
Vvddl vddl 0 {vddl}
Vlogic vlogic 0 {vddl}
Vclear clear_src 0 0
Rclear clear_src clear_in 1k
Xclear clr clear_in vlogic 0 sg13g2_buf_1
Xload_fresh1 load_fresh1 code_fresh1 vlogic 0 sg13g2_inv_1
Xload_fresh2 load_fresh2 code_fresh2 vlogic 0 sg13g2_inv_1
Xload_fresh3 load_fresh3 code_fresh3 vlogic 0 sg13g2_inv_1
Xload_fresh4 load_fresh4 code_fresh4 vlogic 0 sg13g2_inv_1
Xload_gated1 load_gated1 code_gated1 vlogic 0 sg13g2_inv_1
Xload_gated2 load_gated2 code_gated2 vlogic 0 sg13g2_inv_1
Xload_gated3 load_gated3 code_gated3 vlogic 0 sg13g2_inv_1
Xload_gated4 load_gated4 code_gated4 vlogic 0 sg13g2_inv_1

* Relax reltol for this deck only, because 1,000 ripple cycles on two copies
* take about twice the CPU budget at 1e-4 with the same code.
.option reltol=1e-3

* Add a 1 TOhm shunt on every node and loosen vntol to 10 uV. Without them the solver
* stopped on a timestep failure at a regenerative flip, such as the loss of supply in the gated copy at ff_hot.
.option rshunt=1e12 vntol=1e-5

.save v(vddl) v(vdd_fresh) v(xgated.vddf)
.save v(code_fresh1) v(code_fresh2) v(code_fresh3) v(code_fresh4)
.save v(code_gated1) v(code_gated2) v(code_gated3) v(code_gated4)
.save v(xgated.q1) v(xgated.q2) v(xgated.q3) v(xgated.q4)

.control
* hold steps to 5 ns, at least two for each ripple cycle
tran 2n 31.5u 0 5n
echo powerup: transient done
let half_logic = v(vddl)[0] / 2
let ramp = time ge 11.5u
let off = (time ge 2.5u) * (time le 11.5u)

* judge each copy from the start of its last ramp
foreach copy fresh gated
  let high = 0
  foreach k 1 2 3 4
    let peak = vecmax(v(code_{$copy}$k) * ramp)
    let high = high + (peak gt half_logic)
  end
  let code_{$copy} = high gt 0
end
echo "code = $&code_fresh"
echo "code_regated = $&code_gated"

* check that the gated copy was set before it was switched off
let before = floor(mean(time le 0.4u) * length(time)) - 1
let vddf_before = v(xgated.vddf)[before]
let set_count = 0
foreach k 1 2 3 4
  let state = v(xgated.q$k)[before]
  let set_count = set_count + (state gt vddf_before / 2)
end
echo "gated_set_before_off = $&set_count"

* check the gated copy while VDD is off
let high = 0
foreach k 1 2 3 4
  let peak = vecmax(v(code_gated$k) * off)
  let high = high + (peak gt half_logic)
end
let code_off = high gt 0
let vddf_off = vecmax(v(xgated.vddf) * off)
echo "code_while_off = $&code_off"
echo "gated_vddf_off_v = $&vddf_off"

* check that the ripple reached the fresh copy
let ripple = time ge 22u
let ripple_peak = vecmax(v(vdd_fresh) * ripple)
let ripple_trough = vecmin(v(vdd_fresh) + 10 * (1 - ripple))
let ripple_pp = ripple_peak - ripple_trough
echo "ripple_pp_v = $&ripple_pp"
.endc
.end
