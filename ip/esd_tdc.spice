* ESD transient-to-digital converter
.subckt esd_tdc VDD VSS VDDL CLR CODE1 CODE2 CODE3 CODE4 TESTN TESTP

* filtered rail
Xrail VDD VSS vddf tdc_rail

* clear shifter and power-on reset
Xlshift vddf VDDL VSS CLR rst por tdc_lshift

* self-test driver
Xtest VDDL VSS TESTN TESTP tn tp tdc_test

* channels
Xch1 VDD vddf VSS rst por q1 VDDL tn tp tdc_ch1
Xch2 VDD vddf VSS rst por q2 VDDL tn tp tdc_ch2
Xch3 VDD vddf VSS rst por q3 VDDL tn tp tdc_ch3
Xch4 VDD vddf VSS rst por q4 VDDL tn tp tdc_ch4

* code buffers
Xobuf1 VDDL VSS q1 CODE1 tdc_obuf
Xobuf2 VDDL VSS q2 CODE2 tdc_obuf
Xobuf3 VDDL VSS q3 CODE3 tdc_obuf
Xobuf4 VDDL VSS q4 CODE4 tdc_obuf

.ends esd_tdc
