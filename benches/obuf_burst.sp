Channel 1 read through the drawn code buffer, burst at 0.7 and 1.3 V on either rail with either first sign
.include ip/tdc_rail.spice
.include ip/tdc_lshift.spice
.include ip/tdc_ch1.spice
.include benches/ch1_board.inc

.control
set bench_name = obuf_burst
let case_names = 0
.include benches/ch1_cases.inc
.endc
.end
