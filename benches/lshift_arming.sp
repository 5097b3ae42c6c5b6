Arming through the drawn clear shifter, burst 5 us after release
.include ip/tdc_rail.spice
.include ip/tdc_ch1.spice
.include ip/tdc_ch2.spice
.include ip/tdc_ch3.spice
.include ip/tdc_ch4.spice
.include ip/tdc_obuf.spice
.include ip/tdc_test.spice
.include ip/esd_tdc.spice
.include benches/arming.inc
.include benches/top_wires.inc
.end
