Trip points for a burst of 250 MHz with an 8 ns decay
.include ip/esd_tdc.spice
.include benches/board.inc

.csparam burst_frequency=250e6
.csparam burst_damping=1.25e8

.include benches/trip_search.inc
.end
