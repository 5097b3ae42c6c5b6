Quiescent current with every latch clear and with every latch set
.include ip/esd_tdc.spice

* one copy per state, each with its own supplies
Vsupply_clear supply_clear board_clear {vdd}
Rvdd_clear supply_clear vdd_clear 5
Rvss_clear board_clear 0 5
Vvddl_clear vddl_clear 0 {vddl}
* self-test inputs held low
Xtie_clear test_clear vddl_clear 0 sg13g2_tielo
Xclear vdd_clear 0 vddl_clear clr_clear code_clear1 code_clear2 code_clear3 code_clear4 test_clear test_clear esd_tdc

Vsupply_set supply_set board_set {vdd}
Rvdd_set supply_set vdd_set 5
Rvss_set board_set 0 5
Vvddl_set vddl_set 0 {vddl}
* self-test inputs held low
Xtie_set test_set vddl_set 0 sg13g2_tielo
Xset vdd_set 0 vddl_set clr_set code_set1 code_set2 code_set3 code_set4 test_set test_set esd_tdc

* sequencer in standard cells on each copy's VDDL, clock stopped
* Its netlist is synthesised at build time (make rtl), so its leakage is part of each figure.
* rst_n is pulsed low first, because a stopped clock leaves the flip-flops wherever the operating point put them.
.include build/rtl/tdc_seq.spice
Vclock clock 0 0
Vreset reset_n 0 pwl(0 0 100n 0 110n {vddl})
Vidle idle 0 0
Xseq_clear clock reset_n code_clear4 code_clear3 code_clear2 code_clear1 idle idle idle idle idle
+ clr_clear seq_code_clear3 seq_code_clear2 seq_code_clear1 seq_code_clear0 event_clear busy_clear
+ vddl_clear 0 tdc_seq
Xseq_set clock reset_n code_set4 code_set3 code_set2 code_set1 idle idle idle idle idle
+ clr_set seq_code_set3 seq_code_set2 seq_code_set1 seq_code_set0 event_set busy_set
+ vddl_set 0 tdc_seq

.ic v(xclear.q1)=0 v(xclear.xch1.qa)={vdd} v(xclear.q2)=0 v(xclear.xch2.qa)={vdd}
.ic v(xclear.q3)=0 v(xclear.xch3.qa)={vdd} v(xclear.q4)=0 v(xclear.xch4.qa)={vdd}
.ic v(xset.q1)={vdd} v(xset.xch1.qa)=0 v(xset.q2)={vdd} v(xset.xch2.qa)=0
.ic v(xset.q3)={vdd} v(xset.xch3.qa)=0 v(xset.q4)={vdd} v(xset.xch4.qa)=0

* Tighten abstol to 10 fA, several hundred times below the smallest current measured (8 pA from VDD at tt).
* Before the sequencer was added, every figure at tt and ff_hot stayed within 0.02% from 1 pA down
* to 1 fA, and at 0.1 fA the operating point failed.
.option abstol=1e-14

.save v(vddl_clear) v(clr_clear) v(clr_set)
.save v(code_clear1) v(code_clear2) v(code_clear3) v(code_clear4)
.save v(code_set1) v(code_set2) v(code_set3) v(code_set4)
.save i(vsupply_clear) i(vvddl_clear) i(vsupply_set) i(vvddl_set)

.control
* settle for 2 us, then average over 1 us
* Hold steps to 5 ns, so the step shortens through the sequencer's reset edge at 100 ns. At
* 20 ns the run stopped there on 'timestep too small' at two crossings, and 1 fC of chgtol
* mended only one of them.
tran 1n 3u 0 5n
echo quiescent: transient done
let half_logic = v(vddl_clear)[0] / 2
let last = length(time) - 1
let start = floor(mean(time le 2u) * length(time)) - 1
let span = time[last] - time[start]

foreach state clear set
  let high = 0
  foreach k 1 2 3 4
    let level = v(code_{$state}$k)[last]
    let high = high + (level gt half_logic)
  end
  let charge_vdd = integ(-i(vsupply_{$state}))
  let charge_vddl = integ(-i(vvddl_{$state}))
  let vdd_ua = (charge_vdd[last] - charge_vdd[start]) / span * 1e6
  let vddl_ua = (charge_vddl[last] - charge_vddl[start]) / span * 1e6
  let iq_ua = vdd_ua + vddl_ua
  let clear_level = v(clr_{$state})[last]
  let clear_high = clear_level gt half_logic
  echo quiescent: every latch $state with $&high codes high
  echo "clr_high_$state = $&clear_high"
  echo "codes_high_$state = $&high"
  echo "iq_vdd_{$state}_ua = $&vdd_ua"
  echo "iq_vddl_{$state}_ua = $&vddl_ua"
  echo "iq_ua = $&iq_ua"
end
.endc
.end
