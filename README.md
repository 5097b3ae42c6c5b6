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
so no device sees more than about 4.2 V from drain to source in the largest
burst. Channel 1 is drawn from the kit's PCells, and every bench runs it from
its extracted layout.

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
| esd_tdc | ip/esd_tdc.spice | VDD VSS VDDL CLR CODE1 CODE2 CODE3 CODE4 | top level, instances and the estimated wires to channel 1 |
| tdc_rail | ip/tdc_rail.spice | vdd vss vddf | 120 kOhm rhigh and 1 pF cmim, the filtered rail |
| tdc_ch1 to tdc_ch4 | ip/tdc_chN.spice | vdd vddf vss rst por q | dividers and lags, two sensing paths, latch, reset, power-on clear |
| tdc_ch1, drawn | layout/tdc_ch1.py | the same, labelled on metal | channel 1 placed from the kit's PCells, about 78 by 75 um |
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

Every figure below comes from the `signoff run` of each configuration that
`.ci/run` made on a clean clone of commit 855adbb, unless the row names another
run. Channel 1 runs from its extracted layout (Magic, capacitance only) in every
bench. The other blocks are simulated from the schematic, with junction areas
and estimated wire loads. Corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C,
wcs passives) and ff_hot (3.6 V, 85 C, bcs passives). A trip point is the
largest rise of VDD minus VSS at the pins at which the channel sets, found by
seven bisection steps (0.86% of nominal each), for a positive-first and a
negative-first burst on VDD. Each cell gives the lower and the higher of the
two.

| Figure | Limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| trip point, channel 1, extracted (V) | 0.75 to 1.25 | 1.036 to 1.037 | 1.131 to 1.139 | 0.924 to 0.925 |
| trip point, channel 1, schematic (V), from `signoff sim signoff/esd_tdc.toml trip --schematic` on commit 023fdc9 | 0.75 to 1.25 | 1.003 to 1.010 | 1.106 to 1.113 | 0.881 to 0.883 |
| trip point, channel 2 (V) | 0.90 to 1.50 | 1.222 to 1.223 | 1.345 to 1.347 | 1.078 to 1.079 |
| trip point, channel 3 (V) | 1.0875 to 1.8125 | 1.474 to 1.476 | 1.613 to 1.624 | 1.301 to 1.302 |
| trip point, channel 4 (V) | 1.3125 to 2.1875 | 1.780 to 1.793 | 1.957 to 1.960 | 1.583 to 1.584 |
| set at 0.7 times, four burst benches, every channel | 0 | 0 | 0 | 0 |
| set at 1.3 times, four burst benches, every channel | 1 | 1 | 1 | 1 |
| drawn channel 1 alone, set at 0.7 V, four burst cases (`signoff/tdc_ch1.toml`) | 0 | 0 | 0 | 0 |
| drawn channel 1 alone, set at 1.3 V, four burst cases (`signoff/tdc_ch1.toml`) | 1 | 1 | 1 | 1 |
| peak drain-source voltage at 2.275 V, worst bench (V) | 5.3 (project row) | 3.97 | 3.93 | 4.17 |
| peak gate-source voltage at 2.275 V, worst bench (V) | none | 5.56 | 5.25 | 5.86 |
| peak gate-drain voltage at 2.275 V, worst bench (V) | none | 5.55 | 5.24 | 5.85 |
| power-up code, ramp from 0 V | 0 | 0 | 0 | 0 |
| power-up code, after gating off a set state | 0 (project row) | 0 | 0 | 0 |
| channel 1 set 1.3 V burst, 5 us after clear | 1 | 1 | 1 | 1 |
| quiescent current, clear and set (uA) | 0.2 at tt, 2 at ff_hot | 9.3e-6 to 9.4e-5 | not run | 0.0019 to 0.0025 |
| correct reads, read_clear | 4 | 4 | 4 | 4 |
| correct reads, code_ladder | 20 at tt | 20 | not run | not run |

Extraction moves channel 1 up by 2.3% at ss_cold, 3.0% at tt and 4.8% at
ff_hot. About 10 fF from yn to VSS (the plates, the lead to XRN and the gate of
XMNS) lowers the share by about 0.5%, and the rest comes from the wiring of the
sensing path. Channel 1 is not recentred yet. Its extracted corners lie at
-7.5% and +13.9% of nominal, against -11.8% and +11.3% on the schematic, so
the worst margin to the 25% rows fell from 13.2% to 11.1% of nominal. A share
raised by about 3.5% would put both corners about 10 to 11% from nominal. The other channels
move by one bisection step at most, since they stay schematic.

Under 10 mismatch samples at tt, the trip points lie within 1.036 to 1.046 V
(channel 1 extracted), 1.211 to 1.223 V, 1.462 to 1.476 V and 1.777 to 1.795 V,
so the spread is about one or two bisection steps. The 100-sample run of
`make mismatch` on the schematic (doc/corners.md) gave a sigma of 6.4 mV or
less in every channel, and the crossings of slow and fast transistors with the
other extremes of passives, supply and temperature (`make crossings`, also on
the schematic) met every row. The quiescent deck sets abstol to 10 fA, so its
figure is resolved rather than bounded by the solver's default of 1 pA. At tt
the current with every latch clear is 9.5 pA, and the figure did not move when
abstol was tightened from 1 pA to 1 fA (doc/corners.md).

The largest drain-source voltage is 4.17 V, across the inverter PMOS XMIP of
channel 1 at ff_hot. The gate oxide sees more. The PMOS cascode XMPC has its
gate on VSS, and when the PMOS path fires, its source and drain follow VDD. A
2.275 V burst on 3.6 V at ff_hot then puts 5.86 V from its gate to its source
and 5.85 V to its drain in channel 1 (5.72 V in channel 2 and 5.05 V in
channel 3). The sensing NMOS XMNS of channel 1 sees 5.60 V from gate to drain
in a negative-first burst, because its gate swings below VSS while nout sits
near vddf. These peaks last about 1 ns each. Every burst bench prints them for
every MOS, with the worst device, and no row judges them. Every 3.3 V gate on
the chip sees the same rail peak, which the chip's rail clamp bounds.

The drawn channel passes the kit's DRC and LVS, with an area of 5,802 um2 and
158 fF of extracted wiring capacitance. `make rules` measures LU.b and the
wide-metal spacing rules on it, because the kit's DRC deck as run here checks
neither LU.b nor the wide-metal rules of Metal2 to Metal5. The farthest N+ area
lies 4.4 um from a substrate tie, and no wide-line space is below its rule.
Two planted faults are caught in CI. The gate of a pull-down taken from the
wrong node in channel 3 fails `vdd_pos_clear`, and the divider tap of channel
1 landed on a bottom plate in the layout script fails `lvs`.

The whole CI run took 29.5 minutes of CPU and 384 s of wall time on 8 cores.

The model, the sequencer's own bench and reset test, its OpenROAD flow, and
the two faults that come with them are not built yet. Their rows stand in
`signoff/pending`.

![Layout of channel 1](doc/tdc_ch1_layout.png)

## Use

The main job runs the code ladder at tt through the sequencer and prints each
read code (`read_code`) and the count of correct reads:

    make ladder

The tests (sequencer cases in Icarus, the measurement code of the benches and
the layout rule script):

    make test

`make layout` draws channel 1 into build/gds/tdc_ch1.gds, `make rules` checks
LU.b and the wide-metal spacing on it, and `make layout-png` redraws the
picture. `make crossings` and `make mismatch` run the crossings and the 100
mismatch samples outside CI, on JOBS cores (default 4).

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45 (with d_cosim and its Icarus shim), Icarus Verilog and the
IHP SG13G2 kit under `$PDK_ROOT`, KLayout with the kit's PCells, and the
Python klayout module. `signoff run signoff/esd_tdc.toml` runs every bench at
every corner and the trip rows with 10 mismatch samples.
`signoff run signoff/tdc_ch1.toml` checks the drawn channel (DRC, LVS,
extraction and its burst rows at every corner). Only
SIGNOFF PASS, its last line, is signed off. While rows stand in
`signoff/pending`, the run ends with SIGNOFF OPEN. `.ci/run` installs what it
needs, runs the tests and the sign-off, and prints the pending list and the
time spent.

## Documents

- doc/design_review.rst: the cases found in review and what covers each.
- doc/failures.md: design failures met, with cause and fix.
- doc/corners.md: crossings, mismatch, the arming clear and the quiescent resolution.
