Trip points for a burst of 250 MHz with a 50 ns decay
.include ip/esd_tdc.spice
.include benches/board.inc

.csparam burst_frequency=250e6
.csparam burst_damping=2e7

.include benches/trip_search.inc
.end
