Trip points for a burst of 250 MHz with an 8 ns decay
.include ip/esd_tdc.spice
.include benches/board.inc

.csparam burst_frequency=250e6
.csparam burst_damping=1.25e8

* Seven halvings of 0.5 to 1.6 times nominal, 0.86% of nominal each
.csparam trip_steps=7
.csparam trip_low=0.5
.csparam trip_high=1.6

.include benches/trip_search.inc
.end
