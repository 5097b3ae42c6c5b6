Arming after a clear, burst 5 us after release
.include ip/esd_tdc.spice
.include benches/arming.inc
.end
