Channel 1 alone, burst at 0.7 and 1.3 V on either rail with either first sign
.include ip/tdc_rail.spice
.include ip/tdc_lshift.spice
.include ip/tdc_obuf.spice
.include benches/ch1_board.inc

.control
set bench_name = ch1_burst
let case_names = 1
.include benches/ch1_cases.inc
.endc
.end
