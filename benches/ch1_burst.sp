Drawn channel 1 alone, bursts at 0.7 and 1.3 times 1.0 V on either rail with either first sign
.csparam channel=1
.csparam nominal=1.0
.csparam case_names=1
.include benches/ch_burst.inc

* One copy of the channel for each board
Xc1 vdd1 vddf1 0 rst1 por1 q1 vddl tn1 tp1 tdc_ch1
Xc2 vdd2 vddf2 0 rst2 por2 q2 vddl tn2 tp2 tdc_ch1
Xc3 vdd3 vddf3 0 rst3 por3 q3 vddl tn3 tp3 tdc_ch1
Xc4 vdd4 vddf4 0 rst4 por4 q4 vddl tn4 tp4 tdc_ch1
.end
