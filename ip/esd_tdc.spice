* ESD transient-to-digital converter
.subckt esd_tdc VDD VSS VDDL CLR CODE1 CODE2 CODE3 CODE4

* filtered rail
Xrail VDD VSS vddf tdc_rail

* clear shifter and power-on reset
Xlshift vddf VDDL VSS CLR rst por tdc_lshift

* channels
Xch1 VDD vddf VSS rst por q1 tdc_ch1
Xch2 VDD vddf VSS rst por q2 tdc_ch2
Xch3 VDD vddf VSS rst por q3 tdc_ch3
Xch4 VDD vddf VSS rst por q4 tdc_ch4

* code buffers
Xobuf1 VDDL VSS q1 CODE1 tdc_obuf
Xobuf2 VDDL VSS q2 CODE2 tdc_obuf
Xobuf3 VDDL VSS q3 CODE3 tdc_obuf
Xobuf4 VDDL VSS q4 CODE4 tdc_obuf

* wires between blocks, estimated until the macro is drawn
* Each leaf is drawn without them. rst and por carry one share for each channel and one for the shifter.
Cw_vddf vddf VSS 20f   ; vddf from the rail to the channels and the shifter
Cw_rst rst VSS 37f     ; rst line, 8 fF for each channel and 5 fF at the shifter
Cw_por por VSS 37f     ; por line, shared the same way
Cw_q1 q1 VSS 15f       ; q1 to its code buffer
Cw_q2 q2 VSS 15f       ; q2 to its code buffer
Cw_q3 q3 VSS 15f       ; q3 to its code buffer
Cw_q4 q4 VSS 15f       ; q4 to its code buffer
Cw_code1 CODE1 VSS 10f ; CODE1 to its pin
Cw_code2 CODE2 VSS 10f ; CODE2 to its pin
Cw_code3 CODE3 VSS 10f ; CODE3 to its pin
Cw_code4 CODE4 VSS 10f ; CODE4 to its pin

.ends esd_tdc
