# ESD transient-to-digital converter

This IP records system-level ESD disturbances on the power-gated 3.3 V supply
of a display driver. Four channels watch the rise of VDD minus VSS during a
burst and latch when it passes 1.0, 1.2, 1.45 and 1.75 V. The latched bits form
a thermometer code, which the firmware reads through a 1.2 V sequencer to choose
a partial or full recovery, and then clears. The block is built in IHP SG13G2
with sg13_hv MOS, rhigh resistors and cap_cmim capacitors, and draws only
leakage when idle.

Each channel holds lagged copies of its rails behind 500 kOhm and a 2 pF
capacitive divider. An NMOS whose gate sits on the divider of VSS fires when its
share of the rise exceeds its switching drive, and a PMOS on the divider of VDD
does the same about 5% higher, as a backup. Either one pulls down one side of a
latch on vddf, a rail filtered from VDD so that the latch rides through the
troughs of the burst. The PMOS path is cascoded and the NMOS path runs on vddf,
so no device sees more than about 4 V in the largest burst.

## Block diagram

```
 VDD ──┬──────────┬──────────┬──────────┬──────────┐
       │          │          │          │          │
   tdc_rail    tdc_ch1    tdc_ch2    tdc_ch3    tdc_ch4
       │ vddf ────┴──────────┴──────────┴──────────┴───── tdc_lshift ◄── CLR ◄── tdc_seq (VDDL)
       │                                                    │ rst, por
       │          │q1         │q2        │q3        │q4    └──► every channel
       │      tdc_obuf   tdc_obuf   tdc_obuf   tdc_obuf        (VDDL)
       │          └── CODE1..CODE4 ─────────────────────────────► tdc_seq ──► code, event_flag, busy
 VSS ── common ground of the 3.3 V and 1.2 V domains
```

| Block | File | Ports | Contents |
| --- | --- | --- | --- |
| esd_tdc | ip/esd_tdc.spice | VDD VSS VDDL CLR CODE1 CODE2 CODE3 CODE4 | top level, instances only |
| tdc_rail | ip/tdc_rail.spice | vdd vss vddf | 120 kOhm rhigh and 1 pF cmim, the filtered rail |
| tdc_ch1 to tdc_ch4 | ip/tdc_chN.spice | vdd vddf vss rst por q | dividers and lags, two sensing paths, latch, reset, power-on clear |
| tdc_lshift | ip/tdc_lshift.spice | vddf vddl vss clr rst por | clear shifter with a 100 ns glitch filter, power-on hold |
| tdc_obuf | ip/tdc_obuf.spice | vddl vss a y | two inverters on VDDL |
| tdc_seq | rtl/tdc_seq.sv | clk rst_n code_raw[3:0] clear_req clear_code[3:0] clr code[3:0] event_flag busy | synchroniser, bubble fill, checked clear |

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| VDD | supply | 3.0 to 3.6 V, power-gated | monitored supply |
| VSS | ground | 0 V | monitored ground, shared with the 1.2 V logic |
| VDDL | supply | 1.08 to 1.32 V, always on | clear input, code outputs and power-on hold |
| CLR | input | VDDL | high for at least 1 us clears every channel; under 50 ns is ignored |
| CODE1 to CODE4 | output | VDDL | latch states, CODE1 is the 1.0 V channel; low while VDD is off |

The sequencer clears only when `clear_code`, the code that the firmware read,
equals the present code. A larger burst that arrives between the read and the
clear therefore leaves `event_flag` high for another read. The flag is named
`event_flag` because `event` is a SystemVerilog keyword.

## Results

Every figure below comes from the schematic, with junction areas and estimated
wire loads, by `signoff sim signoff/esd_tdc.toml BENCH --corner CORNER` on the
cells of commit 439044f. Corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C,
wcs passives) and ff_hot (3.6 V, 85 C, bcs passives). A trip point is the
largest rise of VDD minus VSS at the pins at which the channel sets, found by
seven bisection steps, for a positive-first and a negative-first burst.

| Figure | Limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| trip point, channel 1 (V) | 0.75 to 1.25 | 1.010 to 1.011 | 1.106 to 1.113 | 0.883 to 0.890 |
| trip point, channel 2 (V) | 0.90 to 1.50 | 1.213 to 1.222 | 1.334 to 1.336 | 1.067 to 1.069 |
| trip point, channel 3 (V) | 1.0875 to 1.8125 | 1.464 to 1.474 | 1.613 to 1.623 | 1.289 to 1.300 |
| trip point, channel 4 (V) | 1.3125 to 2.1875 | 1.765 to 1.777 | 1.945 to 1.972 | 1.555 to 1.568 |
| set at 0.7 times, all benches and channels | 0 | 0 | 0 | 0 |
| set at 1.3 times, all benches and channels | 1 | 1 | 1 | 1 |
| peak drain-source voltage at 2.275 V (V) | 5.3 (project row) | 3.69 to 3.93 over the three corners | | |
| power-up code, fresh ramp | 0 | 0 | see below | see below |
| channel 1 set 5 us after clear | 1 | 1 | 1 | 1 |
| quiescent current, clear and set (uA) | 0.2 at tt | 9.4e-6 to 9.4e-5 | 2.4e-7 to 8.4e-6 | 0.0019 to 0.0025 |
| reads through the sequencer, read_clear | 4 | 4 | 4 | 4 |
| reads through the sequencer, code_ladder | 20 at tt | 20 | not run | not run |

Under 10 mismatch samples at tt, the trip points spread over 1.002 to 1.012 V
(sigma 3.4 mV), 1.211 to 1.223 V (4.9 mV), 1.451 to 1.487 V (8.7 mV) and
1.764 to 1.793 V (10.8 mV). The corners move every trip point by about +10%
at ss_cold and -12% at ff_hot, which leaves about 13% of the 25% allowance.

The model, the sequencer's own bench and reset test, its OpenROAD flow, the
drawn channel and the planted faults are not built yet. Their rows stand in
`signoff/pending`.

## Use

The main job runs the code ladder at tt through the sequencer and prints each
read code (`read_code`) and the count of correct reads:

    make ladder

The tests (sequencer cases in Icarus and the measurement code of the benches):

    make test

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45 (with d_cosim and its Icarus shim), Icarus Verilog and the
IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/esd_tdc.toml` runs every
bench at every corner and the trip rows with 10 mismatch samples. Only
SIGNOFF PASS, its last line, is signed off. While rows stand in
`signoff/pending`, the run ends with SIGNOFF OPEN. `.ci/run` installs what it
needs, runs the tests and the sign-off, and prints the pending list and the
time spent.

## Documents

- doc/design_review.rst: the cases found in review and what covers each.
- doc/failures.md: design failures met, with cause and fix.
