Self-test through the drawn test driver, each path then cleared
.include ip/tdc_rail.spice
.include ip/tdc_ch1.spice
.include ip/tdc_ch2.spice
.include ip/tdc_ch3.spice
.include ip/tdc_ch4.spice
.include ip/tdc_lshift.spice
.include ip/tdc_obuf.spice
.include ip/esd_tdc.spice
.include benches/selftest.inc
.include benches/top_wires.inc
.end
