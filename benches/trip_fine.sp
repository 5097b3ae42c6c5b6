Trip points by bisection to 0.1% of nominal, for the mismatch record
.include ip/esd_tdc.spice
.include benches/board.inc

* Burst of the benches, 250 MHz with a 20 ns decay
.csparam burst_frequency=250e6
.csparam burst_damping=5e7

* Eight halvings of 0.9 to 1.1 times nominal, 0.08% of nominal each
* The bracket holds the typical trip points of both banks, which lie within 5% of nominal,
* with twice the spread of the CI's mismatch samples to spare.
.csparam trip_steps=8
.csparam trip_low=0.9
.csparam trip_high=1.1

.include benches/trip_search.inc
.end
