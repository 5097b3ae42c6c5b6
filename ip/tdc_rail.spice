* Filtered latch rail

.subckt tdc_rail vdd vss vddf

* lag resistor and reservoir
* 120 kOhm (37 um of 0.5 um rhigh) with 1 pF, plus about 0.4 pF of channel and shifter load,
* keeps the lag of a 10 us ramp under 80 mV at ss_cold
XR_F vdd vddf vss rhigh w=0.5u l=18.16u b=1   ; 120 kOhm, the 37 um bent once to fit beside XC_F, l and b of the PCell
XC_F vddf vss cap_cmim w=25.8u l=25.8u        ; 1 pF, tau near 0.17 us with the load

.ends tdc_rail
