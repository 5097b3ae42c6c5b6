Self-test of every channel through the tap switches, each path then cleared
.include ip/esd_tdc.spice
.include benches/selftest.inc
.end
