Trip points for a burst of 125 MHz with a 20 ns decay
.include ip/esd_tdc.spice
.include benches/board.inc

.csparam burst_frequency=125e6
.csparam burst_damping=5e7

.include benches/trip_search.inc
.end
