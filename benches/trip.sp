Trip points by bisection of a burst on VDD
.include ip/esd_tdc.spice
.include benches/board.inc

* Burst of the benches, 250 MHz with a 20 ns decay
.csparam burst_frequency=250e6
.csparam burst_damping=5e7

.include benches/trip_search.inc
.end
