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
burst. Every analog leaf is drawn from the kit's PCells by a short script of
its own, and every bench of the IP runs the seven leaves from their extracted
layouts, with the wires between them still estimated at the top level.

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
| esd_tdc | ip/esd_tdc.spice | VDD VSS VDDL CLR CODE1 CODE2 CODE3 CODE4 | top level, instances and the estimated wires between blocks |
| tdc_rail | ip/tdc_rail.spice | vdd vss vddf | 120 kOhm rhigh and 1 pF cmim, the filtered rail |
| tdc_ch1 to tdc_ch4 | ip/tdc_chN.spice | vdd vddf vss rst por q | dividers and lags, two sensing paths, latch, reset, power-on clear |
| tdc_ch1 to tdc_ch4, drawn | layout/tdc_ch.py | the same, labelled on metal | channel N from a table of its divider plates, about 78 by 75 um |
| tdc_lshift | ip/tdc_lshift.spice | vddf vddl vss clr rst por | clear shifter with a 100 ns glitch filter, power-on hold |
| tdc_obuf | ip/tdc_obuf.spice | vddl vss a y | two inverters on VDDL |
| tdc_rail, tdc_lshift, tdc_obuf, drawn | layout/tdc_rail.py, tdc_lshift.py, tdc_obuf.py | the same, labelled on metal | one short script a cell |
| tdc_seq | rtl/tdc_seq.sv | clk rst_n code_raw[3:0] clear_req clear_code[3:0] clr code[3:0] event_flag busy | synchroniser, bubble fill, checked clear |

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| VDD | supply | 3.0 to 3.6 V, power-gated | monitored supply |
| VSS | ground | 0 V | monitored ground, shared with the 1.2 V logic |
| VDDL | supply | 1.08 to 1.32 V, always on | clear input, code outputs and power-on hold |
| CLR | input | VDDL | high for 1.28 us (the sequencer's clear) clears every channel, and a pulse under 144 ns (tt) left rst low in the model bench |
| CODE1 to CODE4 | output | VDDL | latch states, CODE1 is the 1.0 V channel; low while VDD is off |

The sequencer clears only when `clear_code`, the code that the firmware read,
equals the present code. A larger burst that arrives between the read and the
clear therefore leaves `event_flag` high for another read. The flag is named
`event_flag` because `event` is a SystemVerilog keyword.

## Results

The datasheet (doc/datasheet.md) is the user guide, with the read-and-clear
sequence, the electrical tables and the curves. Every figure below comes from
the `signoff run` of each configuration that `.ci/run` made on a clean clone of
commit ebb20b7, unless the row names another run. Channel 1 runs from its
extracted layout (Magic, capacitance only) in every bench. The other blocks are
simulated from the schematic, with junction areas and estimated wire loads.
Corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, wcs passives) and ff_hot
(3.6 V, 85 C, bcs passives). A trip point is the largest rise of VDD minus VSS
at the pins at which the channel sets, found by seven bisection steps (0.86% of
nominal each), for a positive-first and a negative-first burst on VDD. A cell
with a range gives the lower and the higher of the two.

| Figure | Limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| trip point, channel 1, extracted (V) | 0.75 to 1.25 | 1.035 to 1.044 | 1.138 | 0.924 |
| trip point, channel 1, schematic (V), from `signoff sim signoff/esd_tdc.toml trip --schematic` on commit 023fdc9 | 0.75 to 1.25 | 1.003 to 1.010 | 1.106 to 1.113 | 0.881 to 0.883 |
| trip point, channel 2 (V) | 0.90 to 1.50 | 1.221 | 1.344 | 1.077 |
| trip point, channel 3 (V) | 1.0875 to 1.8125 | 1.473 | 1.622 | 1.300 |
| trip point, channel 4 (V) | 1.3125 to 2.1875 | 1.791 | 1.956 | 1.581 to 1.582 |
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
| quiescent current with the sequencer, clear and set (uA) | 0.2 at tt, 2 at ff_hot | 0.0147 to 0.0152 | not run | 0.780 to 0.815 |
| correct reads, read_clear | 4 | 4 | 4 | 4 |
| correct reads, code_ladder | 20 at tt | 20 | not run | not run |
| model trip error against the transistors (%) | 10 at tt | 1.113 | 0.84, from `make transfer` on commit f4bdd2b | 2.18, from `make transfer` on commit f4bdd2b |
| sequencer bench failures, in 175 checks (Icarus, model) | 0, at least 64 checks | 0 | no corner | no corner |
| unknown outputs after reset (Icarus) | 0 | 0 | no corner | no corner |
| setup slack, slow and fast libraries (ns) | 0 or more | 14.54 and 15.38 | | |
| hold slack, slow and fast libraries (ns) | 0 or more | 0.268 and 0.113 | | |
| derate read back from the final constraints (%) | 5 or more | 5 | | |
| routing violations | 0 | 0 | | |

The flow rows come from the routed sequencer, timed at the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell libraries, so they sit
in the tt column only as the row's place in the table.

Extraction moves channel 1 up by 2.3% at ss_cold, about 3% at tt and 4.8% at
ff_hot. About 10 fF from yn to VSS (the plates, the lead to XRN and the gate of
XMNS) lowers the share by about 0.5%, and the rest comes from the wiring of the
sensing path. Channel 1 is not recentred yet. Its extracted corners lie at
-7.6% and +13.8% of nominal, against -11.8% and +11.3% on the schematic, so
the worst margin to the 25% rows fell from 13.2% to 11.2% of nominal. A share
raised by about 3.5% would put both corners about 10 to 11% from nominal. The
other channels move by one bisection step at most, since they stay schematic.

Under 10 mismatch samples at tt, the trip points lie within 1.035 to 1.044 V
(channel 1 extracted), 1.210 to 1.221 V, 1.461 to 1.473 V and 1.776 to 1.791 V,
so the spread is about one bisection step. The 100-sample run of
`make mismatch` on the schematic (doc/corners.md) gave a sigma of 6.4 mV or
less in every channel, and the crossings of slow and fast transistors with the
other extremes of passives, supply and temperature (`make crossings`, also on
the schematic) met every row.

The quiescent bench holds the sequencer as the kit's standard cells, synthesised
at build time by Yosys and typed out as SPICE by scripts/netlist_spice.py, with
the clock stopped. Almost all of the 0.015 uA at tt is the leakage of those
cells on VDDL. The analog part draws 8.8 pA from VDD (`make plots` on commit
b999afb). The quiescent deck sets abstol to 10 fA, so its figure is resolved
rather than bounded by the solver's default of 1 pA (doc/corners.md).

The largest drain-source voltage is 4.17 V, across the inverter PMOS XMIP of
channel 1 at ff_hot. The gate oxide sees more. The PMOS cascode XMPC has its
gate on VSS, and when the PMOS path fires, its source and drain follow VDD. A
2.275 V burst on 3.6 V at ff_hot then puts 5.86 V from its gate to its source
and 5.85 V to its drain in channel 1 (5.72 V in channel 2 and 5.05 V in
channel 3). The sensing NMOS XMNS of channel 1 sees 5.60 V from gate to drain
in a negative-first burst, because its gate swings below VSS while nout sits
near vddf. Every burst bench prints these peaks for every MOS, with the worst
device, and no row judges the gate figures. Every 3.3 V gate on the chip sees
the same rail peak, which the chip's rail clamp bounds.

The real-number model (rtl/esd_tdc_model.sv, doc/model.md) takes every
parameter from block runs on the transistors at the corner, in the command
bench `model`. Its trip point does not move with burst frequency or decay,
while the transistors trip 7.6% lower at 125 MHz and 4.4% higher at 500 MHz
than at 250 MHz (channel 1, tt). The datasheet shows both.

The drawn channel passes the kit's DRC and LVS, with an area of 5,802 um2 and
158 fF of extracted wiring capacitance. `make rules` measures LU.b and the
wide-metal spacing rules on it, because the kit's DRC deck as run here checks
neither LU.b nor the wide-metal rules of Metal2 to Metal5. The farthest N+ area
lies 4.4 um from a substrate tie, and no wide-line space is below its rule.

Four planted faults are caught in CI. The gate of a pull-down taken from the
wrong node in channel 3 fails `vdd_pos_clear`. Channel 4's C_NB typed with
channel 1's value raises its share from 0.49 to 0.77 in the model bench and
fails `trip_ch4`. The sequencer's clear taken without the clear_code comparison
fails `logic_bench`. The divider tap of channel 1 landed on a bottom plate in
the layout script fails `lvs`.

The whole CI run took 48.1 minutes of CPU (47.5 user, 0.7 system) and 627 s
of wall time on 8 cores. `signoff/pending` is empty, and both configurations
end with SIGNOFF PASS.

![Layout of channel 1](doc/tdc_ch1_layout.png)

## Use

The main job runs the code ladder at tt through the sequencer and ends with a
table of its 20 reads (rail, polarity, amplitude at the pins, expected and read
code), taken from the run's log by scripts/ladder_table.py:

    make ladder

The tests (sequencer cases in Icarus, the measurement code of the benches and
scripts, and the layout rule script):

    make test

`make layout` draws the seven analog leaves into build/gds/ (tdc_ch1.gds to
tdc_ch4.gds, tdc_rail.gds, tdc_lshift.gds and tdc_obuf.gds), `make rules`
checks LU.b and the wide-metal spacing on each, `make layout-png` redraws the
picture of channel 1 and `make layout-sheet` the sheet of every leaf.
`make flow` takes the sequencer through the stock OpenROAD flow
(`FLOW_HOME`, default /opt/orfs/flow). Outside CI, on JOBS cores (default 4),
`make crossings` and `make mismatch` run the crossings and the 100 mismatch
samples, `make transfer` runs the model bench at three corners and the model's
code against amplitude, and `make plots` runs the datasheet's simulations and
draws its PNG files into doc/ (it installs matplotlib).

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45 (with d_cosim and its Icarus shim), Icarus Verilog, Yosys with
its slang front end, OpenROAD with OpenROAD-flow-scripts, the IHP SG13G2 kit
under `$PDK_ROOT`, KLayout with the kit's PCells, and the Python klayout
module. `signoff run signoff/esd_tdc.toml` runs every bench at every corner
and the trip rows with 10 mismatch samples. Each drawn leaf has a configuration of its own
(signoff/tdc_ch1.toml to tdc_ch4.toml, tdc_rail.toml, tdc_lshift.toml and
tdc_obuf.toml), which checks DRC, LVS and extraction and runs the leaf's locked
rows at every corner with that leaf alone drawn. Only SIGNOFF PASS, its last line, is signed off. While rows stand in
`signoff/pending`, the run ends with SIGNOFF OPEN. `.ci/run` installs what it
needs, runs the tests, runs the sign-off of every configuration side by side
(up to four at once), prints each log and verdict in order, and ends with the
pending list and the CPU and wall time spent.

## Documents

- doc/datasheet.md: the user guide, with timing, electrical tables and curves.
- doc/model.md: the real-number model, its bench and its limits.
- doc/design_review.rst: the cases found in review and what covers each.
- doc/failures.md: design failures met, with cause and fix.
- doc/corners.md: crossings, mismatch, the arming clear and the quiescent resolution.
