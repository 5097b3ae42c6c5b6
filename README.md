# ESD transient-to-digital converter

This IP records system-level ESD disturbances on the supplies of a display
driver. Each bank of four channels watches the rise of its supply minus VSS
during a burst and latches when it passes 1.0, 1.2, 1.45 and 1.75 V. The
latched bits form a thermometer code, which the firmware reads through a 1.2 V
sequencer to choose a partial or full recovery, and then clears. One drawn
macro serves both banks: the first on the power-gated 3.3 V supply (3.0 to
3.6 V), the second on the I/O supply (1.65 to 1.95 V), and one sequencer reads
both as one 8-bit code. The block is built in IHP SG13G2 with sg13_hv MOS,
rhigh resistors and cap_cmim capacitors, and draws only leakage when idle.

Each channel holds lagged copies of its rails behind 500 kOhm and a 2 pF
capacitive divider. An NMOS whose gate sits on the divider of VSS fires when its
share of the rise exceeds its switching drive, and a PMOS on the divider of VDD
does the same a few percent higher, as a backup. Either one pulls down one side
of a latch on vddf, a rail filtered from VDD so that the latch rides through the
troughs of the burst. The PMOS path is cascoded, hands its output to the
pull-down through a PMOS pass device so that it works on 1.8 V too, and the NMOS
path runs on vddf, so no device sees more than about 5 V from drain to source
in the largest burst. While por holds the latches in a ramp of VDD, a helper
holds the NMOS path's output up with vddf, and the PMOS path's bleeder has a
second lower half driven from VDDL, so the lags of a 10 us ramp fire neither
path, also with wcs passives at 85 C. The self-test switches and buses run on
VDDL, so they work on either supply and do nothing while VDDL is down. Every
analog leaf is drawn from the kit's PCells by a short script of its own, layout/esd_tdc.py places the leaves into the macro esd_tdc and draws
its top-level wiring by hand, and every bench of the IP runs on the flat
extraction of that drawn macro.

## Block diagram

```
 VDD ──┬──────────┬──────────┬──────────┬──────────┐
       │          │          │          │          │
   tdc_rail    tdc_ch1    tdc_ch2    tdc_ch3    tdc_ch4
       │ vddf ────┴──────────┴──────────┴──────────┴───── tdc_lshift ◄── CLR ◄── tdc_seq (VDDL)
       │                                                    │ rst, por
       │          │q1         │q2        │q3        │q4    └──► every channel
       │      tdc_obuf   tdc_obuf   tdc_obuf   tdc_obuf        (VDDL)
       │                     every channel ◄── tn, tp ── tdc_test ◄── TESTN, TESTP (VDDL)
       │          └── CODE1..CODE4 ─────────────────────────────► tdc_seq ──► code, event_flag, busy
 VSS ── common ground of the 3.3 V and 1.2 V domains
```

| Block | File | Ports | Contents |
| --- | --- | --- | --- |
| esd_tdc | ip/esd_tdc.spice | VDD VSS VDDL CLR CODE1 CODE2 CODE3 CODE4 TESTN TESTP | top level, the instances of the leaves |
| esd_tdc, drawn | layout/esd_tdc.py, lef/esd_tdc.lef (generated) | the same, pins on the edges | the leaves as cell instances, straps and buses drawn by the script, 411.75 by 93.35 um |
| tdc_rail | ip/tdc_rail.spice | vdd vss vddf | 120 kOhm rhigh and 1 pF cmim, the filtered rail |
| tdc_ch1 to tdc_ch4 | ip/tdc_chN.spice | vdd vddf vss rst por q vddl tn tp | dividers and lags, two sensing paths with their bleeders and power-up helpers, latch, reset, power-on clear, self-test switches on both taps |
| tdc_ch1 to tdc_ch4, drawn | layout/tdc_ch.py | the same, labelled on metal | channel N from a table of its divider plates, about 78 by 75 um |
| tdc_lshift | ip/tdc_lshift.spice | vddf vddl vss clr rst por | clear shifter with a glitch filter and an idle pull-up, power-on hold |
| tdc_obuf | ip/tdc_obuf.spice | vddl vss a y | two inverters on VDDL |
| tdc_test | ip/tdc_test.spice | vddl vss testn testp tn tp | the two self-test buses, each driven on VDDL |
| tdc_rail, tdc_lshift, tdc_obuf, tdc_test, drawn | layout/tdc_rail.py, tdc_lshift.py, tdc_obuf.py, tdc_test.py | the same, labelled on metal | one short script a cell |
| tdc_seq | rtl/tdc_seq.sv | clk rst_n code_raw[4·BANKS-1:0] clear_req clear_code[4·BANKS-1:0] clr code[4·BANKS-1:0] event_flag busy | synchroniser and bubble fill for each bank, one checked clear, BANKS = 1 or 2 |

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| VDD | supply | first bank 3.0 to 3.6 V, power-gated; second bank on the I/O supply, 1.65 to 1.95 V | monitored supply |
| VSS | ground | 0 V | monitored ground, shared with the 1.2 V logic |
| VDDL | supply | 1.08 to 1.32 V, always on | clear input, code outputs and power-on hold |
| CLR | input | VDDL | high for 1.28 us (the sequencer's clear) clears every channel, and a pulse under 191.4 ns (tt) left rst low in the model bench |
| CODE1 to CODE4 | output | VDDL | latch states, CODE1 is the 1.0 V channel; low while VDD is off |
| TESTN | input | VDDL | high for 200 ns sets every channel through its NMOS path (self-test) |
| TESTP | input | VDDL | high for 200 ns sets every channel through its PMOS path (self-test) |

The sequencer clears only when `clear_code`, the code that the firmware read,
equals the present code. A larger burst that arrives between the read and the
clear therefore leaves `event_flag` high for another read. The flag is named
`event_flag` because `event` is a SystemVerilog keyword.

## Results

The datasheet (doc/datasheet.md) is the user guide, with the read-and-clear
sequence, the electrical tables and the curves. Every figure below comes from
the `signoff run` of each configuration that `.ci/run` made on a clean clone of
commit 26ac622, unless the row names another run. Every bench of both banks
runs on the flat extraction of the drawn macro esd_tdc (Magic, capacitance
only): the four channels, the rail, the shifter, the self-test driver, the four
code buffers and the top-level wiring between them, extracted together.
signoff's table calls these rows "met on the schematic", and its notes name the
sequencer's standard cells as simulated from their SPICE netlists with no
layout; the cell file of each deck holds the Magic extraction of the drawn
macro. The first bank's corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C,
wcs passives) and ff_hot (3.6 V, 85 C, bcs passives), the second bank's the
same at 1.8, 1.65 and 1.95 V (signoff/esd_tdc_io.toml). A trip point is the
largest rise of VDD minus VSS at the pins at which the channel sets, found by
seven bisection steps (0.86% of nominal each), for a positive-first and a
negative-first burst on VDD. A cell with a range gives the lower and the
higher of the two.

| Figure | Limit | tt, 3.3 V | ss_cold, 3.0 V | ff_hot, 3.6 V | tt, 1.8 V | ss_cold, 1.65 V | ff_hot, 1.95 V |
| --- | --- | --- | --- | --- | --- | --- | --- |
| trip point, channel 1 (V) | 0.75 to 1.25 | 1.035 | 1.120 | 0.931 | 0.991 to 0.992 | 1.077 | 0.879 to 0.880 |
| trip point, channel 2 (V) | 0.90 to 1.50 | 1.230 to 1.240 | 1.332 | 1.106 to 1.116 | 1.178 to 1.179 | 1.281 | 1.043 to 1.044 |
| trip point, channel 3 (V) | 1.0875 to 1.8125 | 1.495 | 1.606 to 1.619 | 1.346 | 1.410 to 1.422 | 1.545 to 1.546 | 1.259 to 1.260 |
| trip point, channel 4 (V) | 1.3125 to 2.1875 | 1.787 | 1.936 | 1.607 to 1.622 | 1.700 | 1.849 to 1.850 | 1.504 |
| trip points under 10 mismatch samples, channels 1 to 4 (V) | as above | 1.034 to 1.043, 1.229 to 1.240, 1.483 to 1.495, 1.786 to 1.801 | not run | not run | 0.991 to 0.992, 1.168 to 1.179, 1.409 to 1.422, 1.684 to 1.700 | not run | not run |
| set at 0.7 times, four burst benches, every channel | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| set at 1.3 times, four burst benches, every channel | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| peak drain-source voltage at 2.275 V, worst bench (V) | 5.3 (project row) | 4.24 | 3.95 | 4.55 | 3.20 | 3.20 | 3.21 |
| power-up code, ramp from 0 V | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| power-up code, after gating off a set state | 0 (project row) | 0 | 0 | 0 | 0 | 0 | 0 |
| code with the bank's supply up before VDDL (project row) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| the same under 10 mismatch samples (project row) | 0 | 0 | not run | not run | 0 | not run | not run |
| channel 1 set 1.3 V burst, 5 us after clear | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| codes set by TESTN, 200 ns (project row) | 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| codes set by TESTP, 200 ns (project row) | 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| codes left after the clear 5 us after each test, and before any test (project rows) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| quiescent current with the sequencer, clear and set (uA) | 0.2 at tt, 2 at ff_hot | 0.0148 to 0.0152 | not run | 0.781 to 0.817 | 0.0148 to 0.0152 | not run | 0.780 to 0.816 |
| correct reads, read_clear | 4 | 4 | 4 | 4 | | | |
| correct reads, code_ladder | 20 at tt | 20 | not run | not run | | | |
| 8-bit reads of both banks through the sequencer (`banks`) | 5 at tt | | | | 5 | not judged | not judged |
| I/O bank bits set by 2.275 V on VDD alone (`banks`) | 0 | | | | 0 | 0 | 0 |
| first bank bits set by 2.275 V on VDDIO alone (`banks`) | 0 | | | | 0 | 0 | 0 |
| model trip error against the transistors (%) | 10 at tt | 0.80 | not run | not run | 1.02 | not run | not run |
| sequencer bench failures, at BANKS = 1 and 2 (Icarus, model) | 0, at least 64 checks | 0 in 397 | no corner | no corner | | | |
| unknown outputs after reset, at BANKS = 1 and 2 (Icarus) | 0 | 0 | no corner | no corner | | | |
| setup slack, slow and fast libraries, BANKS = 2 (ns) | 0 or more | 14.34 and 15.32 | | | | | |
| hold slack, slow and fast libraries, BANKS = 2 (ns) | 0 or more | 0.267 and 0.112 | | | | | |
| derate read back from the final constraints (%) | 5 or more | 5 | | | | | |
| routing violations | 0 | 0 | | | | | |

The burst rows give the positive-first burst on VDD; the other three burst
benches gave the same at every corner of both banks. The drawn leaves' and
the macro's own configurations (signoff/tdc_chN.toml, tdc_rail, tdc_lshift,
tdc_obuf, tdc_test and esd_tdc_macro) met every row of the first bank at
every corner in the same run. The flow rows come from the routed two-bank
sequencer, timed at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
standard-cell libraries, so they sit in the tt column only as the row's place
in the table. The model bench judges its agreement at tt; `make transfer` on
commit 26ac622 measured it at ss_cold and ff_hot on the first bank (1.10 and
0.91%).

### Trip points, schematic and extraction

This section is the record of the recentring, before the second bank's
changes to the channels. Those changes moved the first bank's extracted trip
points at tt by less than 0.5% (CI run on commit 128ca3b), and the power-up
helpers and bleeders that followed raised them by 1.7 to 3.5% of nominal (the
table above). The NMOS shares were not recentred again. The model bench of the
CI run on commit 26ac622 puts the PMOS path 3.4 to 5.6% above the NMOS path on
both banks at tt.

Every channel was drawn, extracted and then recentred on its extraction. The
wiring and the plates on yn add capacitance below the tap, so before
recentring the extracted channels tripped 3.5 to 5.7% above nominal at tt.
Each C_NT was raised and each C_NB lowered by that excess, in the schematic and
in the layout table, and the PMOS divider moved with it so that the PMOS path
stays about 5% above the NMOS path (5.0, 4.6, 4.9 and 5.7% in the model bench
at tt, from V_on/s of each path). The schematic therefore now trips 2.5 to
3.6% low. The extracted figures come from the CI run on commit 5cfe17b, on
the flat extraction of the drawn macro with the self-test switches; the
schematic ones from `signoff sim signoff/esd_tdc.toml trip --schematic` on
the netlists before the switches, with the estimated top-level wires that
ip/esd_tdc.spice then held (commit 57578dd at tt, commit 371e6b1 at ss_cold
and ff_hot). No channel was recentred for the switches: each adds a few fF to
a 2 pF tap, and at tt the extracted trip points moved by at most one
bisection step (channel 3, 1.447 to 1.459 V).

| Trip point (V) | Limit | tt, schematic | tt, extracted | ss_cold, schematic | ss_cold, extracted | ff_hot, schematic | ff_hot, extracted |
| --- | --- | --- | --- | --- | --- | --- | --- |
| channel 1 | 0.75 to 1.25 | 0.975 to 0.976 | 1.000 | 1.070 | 1.095 | 0.855 | 0.889 to 0.898 |
| channel 2 | 0.90 to 1.50 | 1.159 | 1.199 | 1.272 | 1.302 | 1.015 | 1.066 to 1.076 |
| channel 3 | 1.0875 to 1.8125 | 1.399 | 1.459 | 1.536 | 1.584 | 1.225 to 1.237 | 1.298 |
| channel 4 | 1.3125 to 2.1875 | 1.686 to 1.687 | 1.744 to 1.759 | 1.851 to 1.852 | 1.895 to 1.910 | 1.477 to 1.492 | 1.565 |

In the CI run on commit 26ac622 the first bank's extracted trip points at tt
lie 2.1 to 3.5% above nominal and the second bank's 0.8 to 2.9% below it, for
both polarities. At the extremes the first bank lies at -8.2% (channel 4,
ff_hot) and +12.0% (channel 1, ss_cold) of nominal, and the second bank at
-14.1% (channel 4, ff_hot), so the worst margin to the 25% rows is 10.9% of
nominal.

The 100-sample run of `make mismatch` and the crossings of `make crossings`
were run again on the extracted leaves (doc/corners.md, commit 371e6b1). The
mismatch sigma is 8.8 mV or less in every channel, and every sample met every
trip row. Every row was met at every crossing except the 0.2 uA quiescent row,
which is specified at tt only and which `signoff sim` also judges at the
crossing of fast transistors, 85 C and 3.0 V. There the sequencer's leakage on
VDDL gives 0.64 to 0.67 uA, under the 2 uA stretch row. Both runs were made
on the extracted leaves with estimated wires between them, before the
self-test switches, and were not repeated on the flat macro or with the
switches. Before the switches, the flat macro's trip points at tt in CI lay
within 0.016 V of those that the leaves with estimated wires gave in the CI
run on commit 45ad3dd.

### Drawn leaves

| Leaf | Script | Size (um) | Area (um2) | Extracted wiring (fF) | DRC errors | LVS | LU.b, farthest N+ from a tie (um) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tdc_ch1 | layout/tdc_ch.py | 80.41 by 75.85 | 6,099 | 171.8 | 0 | match | 4.4 |
| tdc_ch2 | layout/tdc_ch.py | 80.06 by 74.63 | 5,975 | 177.7 | 0 | match | 4.4 |
| tdc_ch3 | layout/tdc_ch.py | 81.52 by 74.63 | 6,084 | 179.1 | 0 | match | 4.4 |
| tdc_ch4 | layout/tdc_ch.py | 81.95 by 74.63 | 6,116 | 180.1 | 0 | match | 4.4 |
| tdc_rail | layout/tdc_rail.py | 31.46 by 28.63 | 901 | 10.3 | 0 | match | no N+ |
| tdc_lshift | layout/tdc_lshift.py | 65.83 by 20.26 | 1,334 | 68.8 | 0 | match | 4.9 |
| tdc_obuf | layout/tdc_obuf.py | 5.48 by 7.57 | 41 | 2.0 | 0 | match | 1.5 |
| tdc_test | layout/tdc_test.py | 8.36 by 9.53 | 80 | 5.3 | 0 | match | 2.9 |

The figures come from the configurations signoff/tdc_ch1.toml to
tdc_test.toml and from `make rules` in the CI run on commit 2d1d0fb. With
four buffers the leaves hold 26,754 um2, against a macro budget of 30,000 um2, almost all of
it MIM. For the second bank each channel gained the PMOS pass device in an
n-well of its own on np, the np bleeder with a substrate tie of its own and
C_NP, all above the vddf well and 49 to 56 um from the vdd well, and the
self-test's VDDL switch took an n-well of its own on VDDL; the channels kept
their size, and the test driver shrank to four inverters on VDDL. For the
power-up, each channel gained the helper XMNH at the end of NMOS row 2, with
its gate on the por track, and the VDDL bleeder half XMPB3 in the bleeder row,
again in the same outline. The five scripts share their drawing helpers (layout/drawing.py:
rectangles, labels, PCell placement and via stacks, and layout/rows.py for the
transistor rows and tracks of the shifter and the test driver) and place every
device and wire by hand. Each
channel draws its four divider plates from a table, with the two capacitors
of each divider side by side, the taps on the top plates and the two bent lag
resistors side by side. Channel 1 keeps its resistors between the plates,
while channels 2 to 4, whose plates fill the divider area, place them beside
the transistors. Each channel holds its three self-test switches beside the
sensing NMOS, inside the VSS ring, and beside the xp tap, with the cascode
PMOS in an n-well of its own on tm. They made each channel 2.0 um wider. In
the extraction of channel 1 that `make wire-loads` made on the layout of
commit 5cfe17b, the new nets couple 0.50 fF to yn (0.47 fF of it from tm) and
0.12 fF to xp (from tp), besides the devices' own junctions.
The shifter's cross-coupled pair is placed mirrored, except where a and ab
cross on two Metal3 tracks (extracted, a carries 6.2 fF of wiring and ab
4.6 fF, mostly a's lead to the glitch filter, on the layout before its idle
pull-up was added). `make rules`
measures LU.b and the wide-metal spacing rules on every leaf and on the
macro. The kit's DRC deck, which the drc check of signoff runs, holds these
rules too, but writes each wide-metal rule as the separation of the metal from
its own wide part, in which each wide line's edge shields it, so two wide
lines facing each other go unreported. `make rules` takes each
spacing rule's pairs from the space check of the metal alone and counts a pair
where the part of one edge that runs along a wide line faces the other edge
over more than the rule's parallel run (tests/test_rules.py draws both
cases). No wide-line space is below its rule.
The closest Metal5 space beside a line wider than 10 um (M5.f, 0.6 um) is
0.715 um in channel 1, between the plates of XCPB and XCNT, for which XCPB is
drawn 36.10 by 35.205 um, the area of a 35.65 um square; 0.800 um in channels 2
to 4; and 0.620 um in the macro, under its top Metal5 strip at (390.3, 89.0)
(`make rules` on the layout of commit f44b74d).

### Drawn macro

![Layout of the macro esd_tdc](doc/esd_tdc_layout.png)

layout/esd_tdc.py places the eight leaves as cell instances (channels 1 to 4
in a row, the shifter, the test driver and the rail in a column at the right
end, the four buffers under their channels) and draws the top-level wiring by
hand. The figures come from signoff/esd_tdc_macro.toml and `make rules` in the
CI run on commit 2d1d0fb, on the drawn macro.

| Figure | Limit or budget | Value |
| --- | --- | --- |
| size (um) | none | 411.75 by 93.35 |
| area (um2) | 30,000 budget | 38,437 |
| DRC | no violation | no violation |
| LVS | match | 170 devices and 10 ports match |
| extracted wiring, whole macro with its leaves (fF) | none | 1,312 |
| LU.b, farthest N+ or P+ from a tie (um) | 20 | 4.9 |
| LEF pins, metal under no PIN or OBS, size | 10 pins, 0, as the GDS | 10, 0, 411.75 by 93.35 |
| committed LEF against a fresh build | equal | equal |
| power-up code, three corners | 0 | 0 |
| channel 1 set 5 us after a clear, three corners | 1 | 1 |

The macro is 28% over its 30,000 um2 budget, and two banks take two macros
(76,874 um2). The eight leaves alone take about 26,754 um2, almost all of
it the MIM plates of the four dividers, which leaves about 11,700 um2 for the
VDD and VSS straps, the strip of buses and buffers under the channels and the
column of the shifter, test driver and rail. The self-test added 1,419 um2:
three entries more a channel widened the channel pitch from 82.2 to 86.0 um.
The second bank's changes kept the outline, and the smaller test driver sits
in the space above the shifter. Meeting the budget needs more compact channels, not a tighter top
level (doc/failures.md, section Macro). The rst and por buses run the same
length from the shifter to every channel (409.5 and 380.0 um, equal within
0.01 um, as the script computes and checks), and the tn and tp buses run on
Metal3 beside the VDDL rail under the buffers.

![Drawn leaves](doc/leaves_layout.png)

### Other results

The quiescent bench holds the sequencer as the kit's standard cells, synthesised
at build time by Yosys and typed out as SPICE by scripts/netlist_spice.py, with
the clock stopped. Almost all of the 0.015 uA at tt is the leakage of those
cells on VDDL. The analog part draws 8.8 pA from VDD (`make plots` on commit
b999afb, channel 1 extracted and the rest schematic). The quiescent deck sets
abstol to 10 fA, so its figure is resolved rather than bounded by the solver's
default of 1 pA (doc/corners.md).

The largest drain-source voltage on the first bank is 4.55 V, across the
self-test switch XMTP of channel 4, whose drain xp rises with VDD at ff_hot,
and on the second bank 3.21 V, across the bleeder half XMPN of channel 1
(burst benches of the CI run on commit 26ac622). The gate oxide sees
more. The PMOS cascode XMPC has its gate on VSS, and when the PMOS path fires,
its source and drain follow VDD. A 2.275 V burst on 3.6 V at ff_hot then puts
5.79 V from its gate to its source in channel 1. Every burst bench prints
these peaks for every MOS, with the worst device, and no row judges the gate
figures. Every 3.3 V gate on the chip sees the same rail peak, which the chip's
rail clamp bounds. On the second bank the burst benches also print the lowest
VDDIO and the current through the n-well diodes of its VDD pin while it is
below VSS (-0.88 V and 0.90 mA at ss_cold, displacement current
included).

The real-number model (rtl/esd_tdc_model.sv, doc/model.md) takes every
parameter from block runs on the transistors at the corner, in the command
bench `model`. Its defaults are the tt figures of that bench (clear delay
147.2 ns, power-on level 0.978 V, from `make transfer` on commit f4bdd2b), so
the logic bench runs on them. Its trip point does not move with burst
frequency or decay, while the transistors trip 7.6% lower at 125 MHz and 4.4%
higher at 500 MHz than at 250 MHz (channel 1, tt, commit b999afb, before
recentring). The datasheet shows both.

Seven planted faults are caught in CI. The gate of XMDN in channel 3 taken from
nout instead of gdn, typed into the schematic and into the layout script, sets
channel 3 at 0.7 times its trip point and fails `vdd_pos_clear`. Channel 4's
C_NB typed with channel 1's value, also in both views, raises its plate ratio
from 0.525 to 0.842 and fails `trip_ch4` (1.13 V at tt and 1.03 V at ff_hot
in the fault's run of CI). The sequencer's clear taken without the clear_code comparison, and the
two-bank clear that compares only bank 0's bits, fail `logic_bench`. The
divider tap of channel 1 landed on a bottom plate in the layout script fails
`lvs`. The self-test switch XMTN of channel 1 gated by tp instead of tn, in
both views, lifts yn whenever tp is low and fails `ch1_vdd_pos_clear` of
signoff/tdc_ch1.toml. The macro's top-level slip, rst and por swapped at
channel 4's entry in layout/esd_tdc.py, fails `lvs` of
signoff/esd_tdc_macro.toml. The circuit faults rebuild the layout
(`make layout`) and still pass DRC and LVS on the rebuilt channel, so the row
and not LVS catches them.

`.ci/run` runs the eleven configurations side by side, up to four at once,
the two banks' first. On a clean clone of commit 26ac622 the whole run took
175.4 minutes of CPU (173.6 user, 1.8 system) and 2,429 s of wall time on
8 cores. Of that wall time, signoff/esd_tdc.toml took 2,133 s (1,856 s for its
43 rows on the flat macro and 276 s for its four faults),
signoff/esd_tdc_io.toml 2,172 s (its 35 rows), signoff/esd_tdc_macro.toml
282 s and each leaf 53 to 215 s. The two banks' configurations run side by
side, and the two-bank bench at ss_cold (two flat macros and the sequencer
through d_cosim) was the last run of the second to finish. `make crossings`
and `make transfer` ran beside CI on the same 8 cores, so the 40 minutes of
wall time are longer than CI alone would take. A second clean-clone run, on
commit dd4ca88 (only documents and comments changed, and the quiescent bench's
step), ran alone on the 8 cores: every configuration again ended with SIGNOFF
PASS, in 2,186 s of wall time (signoff/esd_tdc.toml 1,864 s,
signoff/esd_tdc_io.toml 1,880 s) and 217.7 minutes of CPU (215.6 user, 2.1
system). A third, on commit 2d1d0fb (channel 1's XCPB drawn 36.10 by 35.205 um
and `make rules` measuring wide lines that face each other), also ran alone:
every configuration ended with SIGNOFF PASS, in 2,234 s of wall time
(signoff/esd_tdc.toml 1,853 s, signoff/esd_tdc_io.toml 1,898 s) and 216.5
minutes of CPU (214.3 user, 2.2 system), so CI stays above the 30 minutes that
it aims at. On a 2-core machine
175 to 218 minutes of CPU would need at least 88 to 109 minutes of wall time.
No run on 2 cores was made. The
trip bench is the largest share, with 13 runs a bank, each about 170 s of
CPU, and a search whose every run narrows all four channels of one copy would
need fewer transients. In the run on commit 2d1d0fb the 372 tests pass, every
configuration ends with SIGNOFF PASS, and `signoff/pending` is empty.

## Use

The main job runs the code ladder at tt through the sequencer and ends with a
table of its 20 reads (rail, polarity, amplitude at the pins, expected and read
code), taken from the run's log by scripts/ladder_table.py:

    make ladder

The tests (sequencer cases in Icarus, the measurement code of the benches and
scripts, and the layout rule script):

    make test

`make layout` draws the eight analog leaves into build/gds/ (tdc_ch1.gds to
tdc_ch4.gds, tdc_rail.gds, tdc_lshift.gds, tdc_obuf.gds and tdc_test.gds), then
the macro
build/gds/esd_tdc.gds from their GDS with layout/esd_tdc.py, and writes the
macro's LEF build/lef/esd_tdc.lef with layout/write_lef.py. `make lef` copies
that LEF to lef/esd_tdc.lef, the committed view that
signoff/esd_tdc_macro.toml compares with a fresh build, and
`make build/lef/CELL.lef` writes the LEF of any drawn cell. `make rules`
checks LU.b and the wide-metal spacing on each leaf and on the macro,
`make layout-png` redraws the pictures of channel 1 and of the macro, and
`make layout-sheet` the sheet of every leaf. `make layout` also types out the
peak-voltage probes of the burst benches (`make probes`,
build/benches/vds_save.inc and vds_peak.inc) from benches/board.inc and
ip/*.spice, because the burst decks include them from there and a fault's
rebuilt copy then gets the probes of its patched netlist.
`make flow` takes the sequencer through the stock OpenROAD flow
(`FLOW_HOME`, default /opt/orfs/flow). Outside CI, on JOBS cores (default 4),
`make crossings` runs the crossings of both banks and of a 2.5 V I/O
supply, `make mismatch` runs MISMATCH_SAMPLES mismatch samples (default 100)
of a trip search to 0.1% of nominal (benches/trip_fine.sp) on each bank,
`make transfer` runs the model bench at three corners and the model's
code against amplitude, and `make plots` runs the datasheet's simulations and
draws its PNG files into doc/ (it installs matplotlib). `make wire-loads`
extracts the macro and each leaf (`signoff extract`) and prints the
capacitance of each top-level net, the flat macro's less the leaves' own,
with scripts/wire_loads.py.

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45 (with d_cosim and its Icarus shim), Icarus Verilog, Yosys with
its slang front end, OpenROAD with OpenROAD-flow-scripts, the IHP SG13G2 kit
under `$PDK_ROOT`, KLayout with the kit's PCells, and the Python klayout
module. `signoff run signoff/esd_tdc.toml` runs every bench at every corner
and the trip rows with 10 mismatch samples, on the flat extraction of the
drawn macro, and `signoff run signoff/esd_tdc_io.toml` does the same for the
second bank at the I/O corners, with the bench that reads both banks through
the sequencer at BANKS = 2. signoff/esd_tdc_macro.toml checks the macro's DRC, LVS,
extraction and LEF and runs its two locked benches at every corner. Each drawn
leaf has a configuration of its own (signoff/tdc_ch1.toml to tdc_ch4.toml,
tdc_rail.toml, tdc_lshift.toml, tdc_obuf.toml and tdc_test.toml), which checks
DRC, LVS and extraction and runs the leaf's rows at every corner with that leaf
alone drawn and the rest from the schematics, with the top-level wire loads
that `make wire-loads` measures on the macro (benches/top_wires.inc, and a
channel's share in benches/ch_burst.inc). The self-test came after the limits
were locked, so signoff/tdc_test.toml holds its own corners and four rows, and
the five `selftest` rows of signoff/esd_tdc.toml are project rows. Only
SIGNOFF PASS, its last line, is signed off. A run in which every failed check has its row, keyed NAME:CHECK,
in `signoff/pending` ends with SIGNOFF OPEN. `.ci/run` installs what it
needs, runs the tests, runs the sign-off of every configuration side by side
(up to four at once), prints each log and verdict in order, and ends with the
pending list and the CPU and wall time spent.

## Documents

- doc/datasheet.md: the user guide, with timing, electrical tables and curves.
- doc/model.md: the real-number model, its bench and its limits.
- doc/design_review.rst: the cases found in review and what covers each.
- doc/failures.md: design failures met, with cause and fix.
- doc/corners.md: crossings, mismatch, the arming clear and the quiescent resolution.
