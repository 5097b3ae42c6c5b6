Power-up with the drawn rail and no reset
.include ip/tdc_ch1.spice
.include ip/tdc_ch2.spice
.include ip/tdc_ch3.spice
.include ip/tdc_ch4.spice
.include ip/tdc_lshift.spice
.include ip/tdc_obuf.spice
.include ip/tdc_test.spice
.include ip/esd_tdc.spice

.include benches/ramp_ripple.inc
.include benches/top_wires.inc
.end
