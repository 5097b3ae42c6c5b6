Arming of the drawn macro, burst 5 us after release
.include benches/arming.inc
.end
