Both banks read through one sequencer: power-up, bursts on either supply and on VSS
.include ip/esd_tdc.spice

* Supplies ramped together, each through 5 Ohm with its burst sources in series
* The first bank watches the core supply (vcore), the second the I/O supply (vdd of the
* corner). Both return through one 5 Ohm to the board, in series with the VSS bursts.
Vcore core_ramp board pwl(0 0 1.5u 0 11.5u {vcore})
Vbc0 core_b0 core_ramp sin(0 0 250meg 1 5e7)
Vbc1 core_b1 core_b0 sin(0 0 250meg 1 5e7)
Vbc2 core_b2 core_b1 sin(0 0 250meg 1 5e7)
Vbc3 core_b3 core_b2 sin(0 0 250meg 1 5e7)
Rcore core_b3 VDDC 5
Vio io_ramp board pwl(0 0 1.5u 0 11.5u {vdd})
Vbi0 io_b0 io_ramp sin(0 0 250meg 1 5e7)
Vbi1 io_b1 io_b0 sin(0 0 250meg 1 5e7)
Vbi2 io_b2 io_b1 sin(0 0 250meg 1 5e7)
Vbi3 io_b3 io_b2 sin(0 0 250meg 1 5e7)
Rio io_b3 VDDIO 5
Vbs0 ret_b0 board sin(0 0 250meg 1 5e7)
Vbs1 ret_b1 ret_b0 sin(0 0 250meg 1 5e7)
Rvss ret_b1 0 5

* Logic supply, test inputs held low, clear driver and code loads on VDDL
Vlogic vddl_source 0 {vddl}
Rvddl vddl_source VDDL 5
.csparam logic_level={vddl}
Xtie test VDDL 0 sg13g2_tielo
Xcore VDDC 0 VDDL CLR CC1 CC2 CC3 CC4 test test esd_tdc
Xio VDDIO 0 VDDL CLR CI1 CI2 CI3 CI4 test test esd_tdc
Rclr clr_drive clr_in 1k
Xclr CLR clr_in VDDL 0 sg13g2_buf_1
Xload1 code1_in CC1 VDDL 0 sg13g2_buf_1
Xload2 code2_in CC2 VDDL 0 sg13g2_buf_1
Xload3 code3_in CC3 VDDL 0 sg13g2_buf_1
Xload4 code4_in CC4 VDDL 0 sg13g2_buf_1
Xload5 code5_in CI1 VDDL 0 sg13g2_buf_1
Xload6 code6_in CI2 VDDL 0 sg13g2_buf_1
Xload7 code7_in CI3 VDDL 0 sg13g2_buf_1
Xload8 code8_in CI4 VDDL 0 sg13g2_buf_1

* Sequencer at BANKS = 2 and firmware in Icarus
* Bank 0 (the core bank) takes the low four bits. The firmware reads on each rising edge of
* read and then clears, and hands back the code read and a done flag. The co-simulation
* delay and the bridge edges are those of the other read benches.
Aread [read] [read_d] strobe_bridge
Acode [code8_in code7_in code6_in code5_in code4_in code3_in code2_in code1_in]
+ [code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d] code_bridge
Afirmware [read_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d]
+ [clr_d read8_d read7_d read6_d read5_d read4_d read3_d read2_d read1_d done_d] firmware
Aout [clr_d read8_d read7_d read6_d read5_d read4_d read3_d read2_d read1_d done_d]
+ [clr_drive read8 read7 read6 read5 read4 read3 read2 read1 done] out_bridge
.model strobe_bridge adc_bridge in_low=0.5 in_high=0.5
.model code_bridge adc_bridge in_low={vddl/2} in_high={vddl/2}
.model out_bridge dac_bridge out_low=0 out_high={vddl} t_rise=2n t_fall=2n
.model firmware d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fw_banks.vvp"] delay=15n

* Schedule
* The first read follows the power-up ramp. Five calibration bursts come next, each 200 ns
* after the last, and the second read clears what they set. Each burst of the run then
* comes one slot after the last and is read 0.8 us later, which leaves the clear and the
* arming time of the sequencer before the next.
.param first_read=12u calibration=13u clearing_read=15.5u first_burst=17.5u slot=3u
.csparam first_read={first_read} calibration={calibration} clearing_read={clearing_read}
.csparam first_burst={first_burst} slot={slot}

* Burst markers, so the solver lands on every burst start
Vmark mark 0 pwl(0 0
+ {calibration} 0 {calibration+1n} 1 {calibration+2n} 0
+ {calibration+200n} 0 {calibration+201n} 1 {calibration+202n} 0
+ {calibration+400n} 0 {calibration+401n} 1 {calibration+402n} 0
+ {calibration+600n} 0 {calibration+601n} 1 {calibration+602n} 0
+ {calibration+800n} 0 {calibration+801n} 1 {calibration+802n} 0
+ {first_burst} 0 {first_burst+1n} 1 {first_burst+2n} 0
+ {first_burst+slot} 0 {first_burst+slot+1n} 1 {first_burst+slot+2n} 0
+ {first_burst+2*slot} 0 {first_burst+2*slot+1n} 1 {first_burst+2*slot+2n} 0
+ {first_burst+3*slot} 0 {first_burst+3*slot+1n} 1 {first_burst+3*slot+2n} 0
+ {first_burst+4*slot} 0 {first_burst+4*slot+1n} 1 {first_burst+4*slot+2n} 0)
Rmark mark 0 1k

* Read strobes: after power-up, the clearing read, then one after each burst
Vread read 0 pwl(0 0
+ {first_read} 0 {first_read+1n} 1 {first_read+40n} 1 {first_read+41n} 0
+ {clearing_read} 0 {clearing_read+1n} 1 {clearing_read+40n} 1 {clearing_read+41n} 0
+ {first_burst+0.8u} 0 {first_burst+0.8u+1n} 1 {first_burst+0.84u} 1 {first_burst+0.84u+1n} 0
+ {first_burst+slot+0.8u} 0 {first_burst+slot+0.8u+1n} 1 {first_burst+slot+0.84u} 1 {first_burst+slot+0.84u+1n} 0
+ {first_burst+2*slot+0.8u} 0 {first_burst+2*slot+0.8u+1n} 1 {first_burst+2*slot+0.84u} 1 {first_burst+2*slot+0.84u+1n} 0
+ {first_burst+3*slot+0.8u} 0 {first_burst+3*slot+0.8u+1n} 1 {first_burst+3*slot+0.84u} 1 {first_burst+3*slot+0.84u+1n} 0
+ {first_burst+4*slot+0.8u} 0 {first_burst+4*slot+0.8u+1n} 1 {first_burst+4*slot+0.84u} 1 {first_burst+4*slot+0.84u+1n} 0)

.control
save v(VDDC) v(VDDIO) v(done) v(read1) v(read2) v(read3) v(read4) v(read5) v(read6) v(read7) v(read8)
let threshold = logic_level / 2

* Bursts of the run, as rises of the supply minus VSS at the pins
* rail 0 is the core supply, 1 the I/O supply and 2 VSS. A burst on VSS is negative-first at
* its source, so the supplies rise against VSS first, as in the other bursts.
compose target values 1.1 1.6 1.32 2.275 2.275
compose rail values 1 0 2 1 0
compose on_vss values 0 0 1 0 0
let sign = 1 - 2 * on_vss
compose gain values 1.052 1.052 1.052 1.052 1.052
let source = target * gain
let calibration_start = calibration + 200n * vector(5)
let burst_start = first_burst + slot * vector(5)

* Name the source of each calibration burst and each burst of the run, in order
compose calibration_sources values 0 0 0 0 0
compose run_sources values 0 0 0 0 0
set cal_names = ( vbi0 vbc0 vbs0 vbi1 vbc1 )
set run_names = ( vbi2 vbc2 vbs1 vbi3 vbc3 )

* Set the calibration bursts
let k = 0
foreach name $cal_names
  let amplitude = source[k] * sign[k]
  let start = calibration_start[k]
  alter $name sin = [ 0 $&amplitude 250meg $&start 5e7 ]
  let k = k + 1
end

* Run the power-up read and the calibration bursts, then pause
* d_cosim can run only one analysis, so the calibration and the reads share one transient,
* and the sources of the run are scaled while it stands.
let calibration_end = calibration + 1.2u
stop when time = $&calibration_end
tran 10n 33.5u 0 10n

* Scale each burst of the run to its target at the pins
* A burst on VSS is read on the core supply pin, since node 0 is the VSS pin.
let k = 0
foreach name $run_names
  let start = calibration_start[k]
  let quiet_from = start - 100n
  let quiet_to = start - 5n
  let burst_to = start + 20n
  let base = 0
  let peak = 0
  if rail[k] = 1
    meas tran base avg v(VDDIO) from=$&quiet_from to=$&quiet_to
    meas tran peak max v(VDDIO) from=$&start to=$&burst_to
  else
    meas tran base avg v(VDDC) from=$&quiet_from to=$&quiet_to
    meas tran peak max v(VDDC) from=$&start to=$&burst_to
  end
  let source[k] = source[k] * target[k] / (peak - base)
  let amplitude = source[k] * sign[k]
  let start = burst_start[k]
  alter $name sin = [ 0 $&amplitude 250meg $&start 5e7 ]
  let k = k + 1
end
resume

* Check each burst of the run at the pins
let amplitude_ok = vector(5)
let k = 0
while k < 5
  let start = burst_start[k]
  let quiet_from = start - 100n
  let quiet_to = start - 5n
  let burst_to = start + 20n
  let base = 0
  let peak = 0
  if rail[k] = 1
    meas tran base avg v(VDDIO) from=$&quiet_from to=$&quiet_to
    meas tran peak max v(VDDIO) from=$&start to=$&burst_to
  else
    meas tran base avg v(VDDC) from=$&quiet_from to=$&quiet_to
    meas tran peak max v(VDDC) from=$&start to=$&burst_to
  end
  let error_pct = 100 * ((peak - base) / target[k] - 1)
  let amplitude_ok[k] = abs(error_pct) le 1
  echo "burst_error_pct = $&error_pct"
  let k = k + 1
end

* Read each code as 8 bits, bank 0 in the low four
* Reads 0 and 2 to 6 are judged; read 1 only clears the calibration bursts. burst_of_read names
* the burst before each read, counted from 1 (0 for none).
compose read_times values 0 0 0 0 0 0 0
let read_times[0] = first_read
let read_times[1] = clearing_read
let n = 2
while n < 7
  let read_times[n] = first_burst + (n - 2) * slot + 0.8u
  let n = n + 1
end
* The clearing read is not judged, so its expected code is a placeholder.
compose expected_codes values 0 255 16 7 51 240 15
compose burst_of_read values 0 0 1 2 3 4 5
let codes = vector(7)
let valid = vector(7)
let n = 0
while n < 7
  let read_at = read_times[n] + 2.3u
  let code = 0
  let weight = 1
  let measured = 0
  foreach bit 1 2 3 4 5 6 7 8
    let level = -1
    meas tran level find v(read$bit) at=$&read_at
    let code = code + weight * (level gt threshold)
    let measured = measured + (level ge 0)
    let weight = weight * 2
  end
  let cleared = -1
  meas tran cleared find v(done) at=$&read_at
  let burst = burst_of_read[n]
  let held = 1
  if burst gt 0
    let held = amplitude_ok[burst - 1]
  end
  let codes[n] = code
  let valid[n] = (measured = 8) * (cleared gt threshold) * held
  echo "read_code = $&code"
  let n = n + 1
end

* Count the judged reads that match, and the bits that a burst on one supply set in the other bank
let correct = 0
foreach n 0 2 3 4 5
  let correct = correct + (codes[$n] = expected_codes[$n]) * valid[$n]
end
let io_code = codes[5]
let core_code = codes[6]
let core_from_io = (io_code % 2 ge 1) + (io_code % 4 ge 2) + (io_code % 8 ge 4) + (io_code % 16 ge 8)
let io_from_core = (core_code % 32 ge 16) + (core_code % 64 ge 32) + (core_code % 128 ge 64) + (core_code ge 128)
echo "correct_reads = $&correct"
if valid[5] = 1
  echo "core_set_by_io_burst = $&core_from_io"
else
  echo "error: the read after the 2.275 V burst on the I/O supply is not valid"
end
if valid[6] = 1
  echo "io_set_by_core_burst = $&io_from_core"
else
  echo "error: the read after the 2.275 V burst on the core supply is not valid"
end
.endc

.end
