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
wire loads, in the `signoff run signoff/esd_tdc.toml` that `.ci/run` made on a
clean clone of commit 0a614c0. Corners are tt (3.3 V, 27 C), ss_cold (3.0 V,
-20 C, wcs passives) and ff_hot (3.6 V, 85 C, bcs passives). A trip point is
the largest rise of VDD minus VSS at the pins at which the channel sets, found
by seven bisection steps (0.86% of nominal each), for a positive-first and a
negative-first burst on VDD. Each cell gives the lower and the higher of the
two.

| Figure | Limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| trip point, channel 1 (V) | 0.75 to 1.25 | 1.003 to 1.010 | 1.106 to 1.113 | 0.882 to 0.883 |
| trip point, channel 2 (V) | 0.90 to 1.50 | 1.212 to 1.213 | 1.335 to 1.336 | 1.067 to 1.069 |
| trip point, channel 3 (V) | 1.0875 to 1.8125 | 1.462 to 1.464 | 1.611 to 1.613 | 1.290 to 1.300 |
| trip point, channel 4 (V) | 1.3125 to 2.1875 | 1.778 to 1.780 | 1.945 to 1.958 | 1.568 to 1.570 |
| set at 0.7 times, four burst benches, every channel | 0 | 0 | 0 | 0 |
| set at 1.3 times, four burst benches, every channel | 1 | 1 | 1 | 1 |
| peak drain-source voltage at 2.275 V, worst bench (V) | 5.3 (project row) | 3.74 | 3.69 | 3.95 |
| power-up code, ramp from 0 V | 0 | 0 | 0 | 0 |
| power-up code, after gating off a set state | 0 (project row) | 0 | 0 | 0 |
| channel 1 set 1.3 V burst, 5 us after clear | 1 | 1 | 1 | 1 |
| quiescent current, clear and set (uA) | 0.2 at tt, 2 at ff_hot | 9.3e-6 to 9.4e-5 | not run | 0.0019 to 0.0025 |
| correct reads, read_clear | 4 | 4 | 4 | 4 |
| correct reads, code_ladder | 20 at tt | 20 | not run | not run |

Under 10 mismatch samples at tt, the trip points lie within 1.002 to 1.012 V,
1.201 to 1.223 V, 1.462 to 1.477 V and 1.763 to 1.780 V, so the spread is
about one or two bisection steps. The corners move every trip point by about
+10% at ss_cold and -12% at ff_hot. In the ladder the 20 reads gave codes 0,
1, 3, 7 and 15, four times each, with every burst within 0.19% of its target
amplitude. Every device stays below 3.95 V in the largest burst, because the
PMOS sensing path is cascoded and the NMOS path runs on vddf. Note that a
2.275 V burst still pulls vddf down while the four latches set, by 0.6 V at tt
and ss_cold and 0.9 V at ff_hot for about 100 ns in single-rail exploratory
runs outside the benches. The latches hold through it.

The whole run took 57 minutes of CPU and 685 s of wall time on 8 cores.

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
