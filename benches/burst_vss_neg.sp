Negative-first burst in series with the board ground
.include ip/esd_tdc.spice
.csparam burst_on_vdd=0
.csparam burst_sign=-1
.include benches/burst.inc
.end
