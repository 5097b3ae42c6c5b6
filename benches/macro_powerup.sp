Power-up of the drawn macro with no reset
.include benches/ramp_ripple.inc
.end
