Negative-first burst in series with VDD
.include ip/esd_tdc.spice
.csparam burst_on_vdd=1
.csparam burst_sign=-1
.include benches/burst.inc
.end
