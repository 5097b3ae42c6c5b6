ESD code reads after power-up, burst and clear

.include ip/esd_tdc.spice
.include benches/reads.inc

* Supply ramp and VDD burst sources
Vsupply sup board pwl(0 0 {ramp_time} {vdd})
Vb0 sv1 sup sin(0 0 250meg 1 5e7)
Vb1 sv2 sv1 sin(0 0 250meg 1 5e7)
Rvdd sv2 VDD 5
Rvss board 0 5

* Schedule
* Reads come every slot from first_read. The first follows the power-up ramp,
* the second clears what the calibration bursts set, the third follows the
* 2.275 V burst, the fourth only a clear, and the fifth the 0.7 V burst.
.param ramp_time=10u first_read=12u slot=2.6u
.param calibration_large=14.1u calibration_small=14.3u calibration_end=14.5u
.param burst_large=16.9u burst_small=22.1u
.csparam first_read={first_read} slot={slot} calibration_end={calibration_end}
.csparam calibration_large={calibration_large} calibration_small={calibration_small}
.csparam burst_large={burst_large} burst_small={burst_small}

* Burst markers
* Each marker edge is a breakpoint, so the solver lands on every burst start
* and holds the step near 0.1 ns over the first peak.
Vmark mark 0 pwl(0 0
+ {calibration_large} 0 {calibration_large+1n} 1 {calibration_large+2n} 1 {calibration_large+3n} 0
+ {calibration_small} 0 {calibration_small+1n} 1 {calibration_small+2n} 1 {calibration_small+3n} 0
+ {burst_large} 0 {burst_large+1n} 1 {burst_large+2n} 1 {burst_large+3n} 0
+ {burst_small} 0 {burst_small+1n} 1 {burst_small+2n} 1 {burst_small+3n} 0)
Rmark mark 0 1k

* Read strobe
Vread read 0 pulse(0 1 {first_read} 1n 1n 40n {slot} 5)

.control
save v(vdd) v(read1) v(read2) v(read3) v(read4) v(done)

let threshold = logic_level / 2
compose target values 2.275 0.7
let source = target
let calibration_start = vector(2)
let calibration_start[0] = calibration_large
let calibration_start[1] = calibration_small
let burst_start = vector(2)
let burst_start[0] = burst_large
let burst_start[1] = burst_small

* Set the calibration bursts, VDD positive-first
let k = 0
while k < 2
  let amplitude = source[k]
  let start = calibration_start[k]
  alter vb$&k sin = [ 0 $&amplitude 250meg $&start 5e7 ]
  let k = k + 1
end

* Run the power-up read and the calibration bursts, then pause
* d_cosim can run only one analysis, so the calibration and the reads share
* one transient, and the sources are scaled while it stands.
stop when time = $&calibration_end
tran 10n 25u 0 10n

* Scale each source to its target at the pins
let k = 0
while k < 2
  let start = calibration_start[k]
  let quiet_from = start - 100n
  let quiet_to = start - 5n
  let burst_to = start + 20n
  let base = 0
  let peak = 0
  meas tran base avg v(vdd) from=$&quiet_from to=$&quiet_to
  meas tran peak max v(vdd) from=$&start to=$&burst_to
  let ratio = (peak - base) / source[k]
  let source[k] = source[k] * target[k] / (peak - base)
  let amplitude = source[k]
  let start = burst_start[k]
  alter vb$&k sin = [ 0 $&amplitude 250meg $&start 5e7 ]
  echo "source_ratio = $&ratio"
  let k = k + 1
end
resume

* Check each burst
let amplitude_ok = vector(2)
let k = 0
while k < 2
  let start = burst_start[k]
  let quiet_from = start - 100n
  let quiet_to = start - 5n
  let burst_to = start + 20n
  let base = 0
  let peak = 0
  meas tran base avg v(vdd) from=$&quiet_from to=$&quiet_to
  meas tran peak max v(vdd) from=$&start to=$&burst_to
  let error_pct = 100 * ((peak - base) / target[k] - 1)
  let amplitude_ok[k] = abs(error_pct) le 1
  echo "burst_error_pct = $&error_pct"
  let k = k + 1
end

* Check the reads after power-up, 2.275 V, a clear and 0.7 V
* burst_of_read names the burst before each read, counted from 1 (0 for none).
compose reads values 0 2 3 4
compose expected_codes values 0 15 0 0
compose burst_of_read values 0 1 0 2
let correct = 0
let n = 0
while n < 4
  let read_at = first_read + reads[n] * slot + slot - 350n
  let bit1 = -1
  let bit2 = -1
  let bit3 = -1
  let bit4 = -1
  let cleared = -1
  meas tran bit1 find v(read1) at=$&read_at
  meas tran bit2 find v(read2) at=$&read_at
  meas tran bit3 find v(read3) at=$&read_at
  meas tran bit4 find v(read4) at=$&read_at
  meas tran cleared find v(done) at=$&read_at
  let code = (bit1 gt threshold) + 2 * (bit2 gt threshold) + 4 * (bit3 gt threshold) + 8 * (bit4 gt threshold)
  let measured = (bit1 ge 0) + (bit2 ge 0) + (bit3 ge 0) + (bit4 ge 0) + (cleared ge 0)
  let burst = burst_of_read[n]
  let held = 1
  if burst gt 0
    let held = amplitude_ok[burst - 1]
  end
  let expected = expected_codes[n]
  echo "read_code = $&code"
  if code = expected
    if held = 1
      if cleared gt threshold
        if measured = 5
          let correct = correct + 1
        end
      end
    end
  end
  let n = n + 1
end
echo "correct_reads = $&correct"
.endc

.end
