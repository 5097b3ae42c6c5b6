* Logic side of the read benches

* Logic supply
Vlogic vddl_source 0 {vddl}
Rvddl vddl_source VDDL 5
.csparam logic_level={vddl}

* self-test inputs held low
Xtie_dut test_dut VDDL 0 sg13g2_tielo
Xdut VDD 0 VDDL CLR CODE1 CODE2 CODE3 CODE4 test_dut test_dut esd_tdc

* Clear driver and code loads on VDDL
Rclr clr_drive clr_in 1k
Xclr CLR clr_in VDDL 0 sg13g2_buf_1
Xload1 code1_in CODE1 VDDL 0 sg13g2_buf_1
Xload2 code2_in CODE2 VDDL 0 sg13g2_buf_1
Xload3 code3_in CODE3 VDDL 0 sg13g2_buf_1
Xload4 code4_in CODE4 VDDL 0 sg13g2_buf_1

* Sequencer and firmware in Icarus
* The firmware reads on each rising edge of read and then clears. Its read
* code and a done flag (clear finished) come back as analog nodes.
* A co-simulation delay above the 10 ns maximum step lets d_cosim hand its
* outputs over without cutting a SPICE step, which it can't take back.
* The 2 ns bridge edges avoid a timestep too small at the clr edges.
Aread [read] [read_d] strobe_bridge
Acode [code4_in code3_in code2_in code1_in] [code4_d code3_d code2_d code1_d] code_bridge
Afirmware [read_d code4_d code3_d code2_d code1_d] [clr_d read4_d read3_d read2_d read1_d done_d] firmware
Aout [clr_d read4_d read3_d read2_d read1_d done_d] [clr_drive read4 read3 read2 read1 done] out_bridge
.model strobe_bridge adc_bridge in_low=0.5 in_high=0.5
.model code_bridge adc_bridge in_low={vddl/2} in_high={vddl/2}
.model out_bridge dac_bridge out_low=0 out_high={vddl} t_rise=2n t_fall=2n
.model firmware d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fw_reads.vvp"] delay=15n
