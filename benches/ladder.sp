ESD code ladder read through the sequencer

.include ip/esd_tdc.spice
.include benches/reads.inc

* Supply and VDD burst chain
Vsupply sup board {vdd}
Vb0 sv1 sup sin(0 0 250meg 1 5e7)
Vb1 sv2 sv1 sin(0 0 250meg 1 5e7)
Vb4 sv3 sv2 sin(0 0 250meg 1 5e7)
Vb5 sv4 sv3 sin(0 0 250meg 1 5e7)
Vb8 sv5 sv4 sin(0 0 250meg 1 5e7)
Vb9 sv6 sv5 sin(0 0 250meg 1 5e7)
Vb12 sv7 sv6 sin(0 0 250meg 1 5e7)
Vb13 sv8 sv7 sin(0 0 250meg 1 5e7)
Vb16 sv9 sv8 sin(0 0 250meg 1 5e7)
Vb17 sv10 sv9 sin(0 0 250meg 1 5e7)
Rvdd sv10 VDD 5

* Board ground and VSS burst chain
* Each source lifts the VSS pin (node 0) above the board when positive.
Vb2 sg1 board sin(0 0 250meg 1 5e7)
Vb3 sg2 sg1 sin(0 0 250meg 1 5e7)
Vb6 sg3 sg2 sin(0 0 250meg 1 5e7)
Vb7 sg4 sg3 sin(0 0 250meg 1 5e7)
Vb10 sg5 sg4 sin(0 0 250meg 1 5e7)
Vb11 sg6 sg5 sin(0 0 250meg 1 5e7)
Vb14 sg7 sg6 sin(0 0 250meg 1 5e7)
Vb15 sg8 sg7 sin(0 0 250meg 1 5e7)
Vb18 sg9 sg8 sin(0 0 250meg 1 5e7)
Vb19 sg10 sg9 sin(0 0 250meg 1 5e7)
Rvss sg10 0 5

* Schedule
.param first_calibration=1u calibration_gap=300n calibration_end=2.2u
.param first_burst=5u slot=2.6u read_delay=300n
.csparam first_calibration={first_calibration} calibration_gap={calibration_gap}
.csparam calibration_end={calibration_end} first_burst={first_burst} slot={slot}

* Burst markers
* Each marker edge is a breakpoint, so the solver lands on every burst start
* rather than stepping across its first cycles with the 10 ns maximum step.
* The edges 1 ns apart also hold the step near 0.1 ns over both candidate
* peaks, which keeps the sampled peak close to the true one.
Vmark_calibration mark_calibration 0 pulse(0 1 {first_calibration} 1n 1n 1n {calibration_gap} 4)
Rmark_calibration mark_calibration 0 1k
Vmark_burst mark_burst 0 pulse(0 1 {first_burst} 1n 1n 1n {slot} 20)
Rmark_burst mark_burst 0 1k

* Read strobe
* The first read clears what the calibration bursts set, and each later read
* comes read_delay after its burst.
Vread read 0 pulse(0 1 {first_burst + read_delay - slot} 1n 1n 40n {slot} 21)

* Start every latch clear
.ic v(xdut.xch1.qa)={vdd} v(xdut.q1)=0 v(xdut.xch2.qa)={vdd} v(xdut.q2)=0
.ic v(xdut.xch3.qa)={vdd} v(xdut.q3)=0 v(xdut.xch4.qa)={vdd} v(xdut.q4)=0

.control
save v(vdd) v(read1) v(read2) v(read3) v(read4) v(done)

let bursts = 20
let threshold = logic_level / 2
compose amplitudes values 0.7 1.1 1.32 1.6 2.275
compose expected_codes values 0 1 3 7 15

* Guess the source to pin gain of each configuration
* A burst that dips first reaches its largest rise half a period later, near
* 0.9 of its first peak.
compose gain values 1 0.9 0.9 1
let source = vector(bursts)
let target = vector(bursts)
let sign = vector(bursts)

* Set the target and polarity of each source
* Source k takes amplitude floor(k/4) of the list in configuration k mod 4:
* VDD positive-first, VDD negative-first, VSS positive-first (VDD minus VSS
* dips first) and VSS negative-first.
let k = 0
while k < bursts
  let level = floor(k / 4)
  let configuration = k - 4 * level
  let target[k] = amplitudes[level]
  let sign[k] = 1 - 2 * (configuration - 2 * floor(configuration / 2))
  let k = k + 1
end

* Set one calibration burst per configuration, at 1.32 V
let configuration = 0
while configuration < 4
  let k = 8 + configuration
  let source[k] = sign[k] * target[k] / gain[configuration]
  let amplitude = source[k]
  let start = first_calibration + configuration * calibration_gap
  alter vb$&k sin = [ 0 $&amplitude 250meg $&start 5e7 ]
  let configuration = configuration + 1
end

* Run the calibration bursts, then pause
* d_cosim can run only one analysis, so the calibration and the reads share
* one transient, and the sources are scaled while it stands.
stop when time = $&calibration_end
tran 10n 57u 0 10n

* Measure the source to pin gain of each configuration
let configuration = 0
while configuration < 4
  let k = 8 + configuration
  let start = first_calibration + configuration * calibration_gap
  let quiet_from = start - 100n
  let quiet_to = start - 5n
  let burst_to = start + 20n
  let base = 0
  let peak = 0
  meas tran base avg v(vdd) from=$&quiet_from to=$&quiet_to
  meas tran peak max v(vdd) from=$&start to=$&burst_to
  let gain[configuration] = (peak - base) / abs(source[k])
  let ratio = gain[configuration]
  echo "source_ratio = $&ratio"
  let configuration = configuration + 1
end

* Scale each source to its target at the pins
let k = 0
while k < bursts
  let configuration = k - 4 * floor(k / 4)
  let source[k] = sign[k] * target[k] / gain[configuration]
  let amplitude = source[k]
  let start = first_burst + k * slot
  alter vb$&k sin = [ 0 $&amplitude 250meg $&start 5e7 ]
  let k = k + 1
end
resume

* Check each burst and its read
let correct = 0
let k = 0
while k < bursts
  let start = first_burst + k * slot
  let quiet_from = start - 100n
  let quiet_to = start - 5n
  let burst_to = start + 20n
  let read_at = start + slot - 50n
  let base = 0
  let peak = 0
  let bit1 = -1
  let bit2 = -1
  let bit3 = -1
  let bit4 = -1
  let cleared = -1
  meas tran base avg v(vdd) from=$&quiet_from to=$&quiet_to
  meas tran peak max v(vdd) from=$&start to=$&burst_to
  meas tran bit1 find v(read1) at=$&read_at
  meas tran bit2 find v(read2) at=$&read_at
  meas tran bit3 find v(read3) at=$&read_at
  meas tran bit4 find v(read4) at=$&read_at
  meas tran cleared find v(done) at=$&read_at
  let code = (bit1 gt threshold) + 2 * (bit2 gt threshold) + 4 * (bit3 gt threshold) + 8 * (bit4 gt threshold)
  let measured = (bit1 ge 0) + (bit2 ge 0) + (bit3 ge 0) + (bit4 ge 0) + (cleared ge 0)
  let expected = expected_codes[floor(k / 4)]
  let configuration_of_read = k - 4 * floor(k / 4)
  let error_pct = 100 * ((peak - base) / target[k] - 1)
  * List the read for the ladder table
  let amplitude = peak - base
  if configuration_of_read lt 2
    set rail = vdd
  else
    set rail = vss
  end
  if sign[k] gt 0
    set polarity = pos
  else
    set polarity = neg
  end
  echo "read_code = $&code"
  echo "burst_error_pct = $&error_pct"
  echo "ladder_read $&k $rail $polarity $&amplitude $&expected $&code"
  if code = expected
    if abs(error_pct) le 1
      if cleared gt threshold
        if measured = 5
          let correct = correct + 1
        end
      end
    end
  end
  let k = k + 1
end
echo "correct_reads = $&correct"
.endc

.end
