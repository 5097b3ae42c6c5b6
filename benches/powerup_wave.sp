Power-up waveform for the datasheet
.include ip/esd_tdc.spice

* Supply ramp of 10 us from 1 us, then 100 mV ripple at 100 MHz
Vsupply supply board pwl(0 0 1u 0 11u {vdd})
Vripple vdd_in supply sin(0 0.1 100meg 11u)
Rvdd vdd_in VDD 5
Rvss board 0 5
* self-test inputs held low
Xtie_dut test_dut VDDL 0 sg13g2_tielo
Xdut VDD 0 VDDL CLR CODE1 CODE2 CODE3 CODE4 test_dut test_dut esd_tdc

* Logic supply, clear held low, code loads
Vvddl VDDL 0 {vddl}
Vclear clear_source 0 0
Rclear clear_source clear_in 1k
Xclear CLR clear_in VDDL 0 sg13g2_buf_1
Xload1 load1 CODE1 VDDL 0 sg13g2_inv_1
Xload2 load2 CODE2 VDDL 0 sg13g2_inv_1
Xload3 load3 CODE3 VDDL 0 sg13g2_inv_1
Xload4 load4 CODE4 VDDL 0 sg13g2_inv_1

.option reltol=1e-3 rshunt=1e12 vntol=1e-5
.save v(VDDL) v(VDD) v(xdut.vddf) v(xdut.por) v(CODE1) v(CODE2) v(CODE3) v(CODE4)

.control
tran 2n 16u 0 5n

* Write the waveforms for the plot, one time column with a header
set wr_singlescale
set wr_vecnames
wrdata powerup_wave.txt v(VDD) v(xdut.vddf) v(xdut.por) v(CODE1) v(CODE2) v(CODE3) v(CODE4)

* Count the code outputs that rose
let high = 0
let half_logic = v(VDDL)[0] / 2
foreach k 1 2 3 4
  let high = high + (vecmax(v(CODE$k)) gt half_logic)
end
echo "codes_high = $&high"
.endc
.end
