# Design failures

Each entry is a failure met while designing, with its cause and its fix. Runs
called exploratory used single-channel decks with ideal supplies outside the
project and were not kept; every other run is a bench of the project.

## Channel

**Latch powered up set.** In exploratory power-up runs (10 us ramp, no
reset) the first latch sizing came up with q high at tt, ss_cold and ff_hot.
Cause: the PMOS that lifts q was stronger than the one that lifts qa, so q won
the race as the supply rose. Fix: the qa-side PMOS is 1 um / 0.4 um and the
q-side PMOS 0.3 um / 2 um, so qa rises first. The same runs then stayed clear
with and without the power-on clear.

**Bleeder gate coupled the burst into the pull-down gate.** With the gate of
the PMOS-path bleeder on VDD, its 6 um² of gate coupled each burst into the
gate of the pull-down and moved the trip of the PMOS path from 1.31 V to
1.21 V (source amplitude, share 0.75, exploratory). Fix: the bleeder gate is
on vddf, which does not carry the burst.

**NMOS path too slow with C_NU at five times.** With C_NU of 60 fF from nout
to VDD, the NMOS path fired only at a gate drive of 1.10 V (exploratory,
share 0.75), so channel 1 would have needed a share above 1. Cause: the
sensing device must also sink C_NU times the burst slope. Fix: C_NU of 20 fF,
about twice the node's own capacitance. Exploratory power-up runs with 15 fF
kept the pull-down gate below 0.1 V at ff_hot and ss_cold.

**Devices above 5.3 V in a 2.275 V burst.** An exploratory run at ff_hot
(3.6 V, 2.4 V source amplitude, 5.88 V peak on VDD) put 5.88 V across the
NMOS-path sensing device, its bleeder and both devices of the inverter after
it, and across the PMOS-path bleeder. Cause: every device on the raw VDD sees
the whole burst when it is off. Plain stacking does not help because the
middle node cannot follow a 1 ns peak. Fix: the PMOS path has a PMOS cascode
with its gate on VSS (body effect keeps its source near 1 V or higher) and an
NMOS cascode with its gate on vddf in front of the bleeder, and the pull-down
gate is taken below that cascode, so it never exceeds vddf. The NMOS path,
its bleeder, C_NU and the inverter moved onto vddf, so only the sensing gate
sees the burst. The same run then gave at most 3.8 V on any device.

**PMOS path could not decide channel 1, and the backup margin was lost.** After cascoding, the PMOS path
fired at a gate drive near 0.99 V and the NMOS path near 0.91 V at tt
(exploratory, share 0.75), so channel 1 would have needed a PMOS share of
0.99. Fix: the NMOS path decides every channel and the PMOS path is placed
about 5% above it as a backup. The NMOS path spreads by +8.5% and -10.4%
over the corners against +6.8% and -7.7% for the PMOS path, which the trip
rows still absorb. After the latch was weakened (see below), exploratory
runs with one path's divider shorted showed the two paths within 2% of each
other at tt, and the PMOS path below the NMOS path in channels 3 and 4. The
PMOS shares were lowered by 3 to 7%, after which the PMOS path alone trips
4.9 to 5.8% above the NMOS path alone in every channel (exploratory, tt).

**vddf sagged by 1.4 V after a large burst.** The burst benches and the
power-up bench showed vddf falling from 3.3 V to 1.87 V about 100 ns after a
2.275 V burst at tt, with every latch set. Exploratory runs with a series
meter on each vddf device put about 0.5 pC per channel on three devices: the
qa-side latch PMOS (1 um / 0.4 um), which fought both pull-downs until the
slow q side had risen, the inverter after nout, which conducted while its
input recovered through the weak bleeder, and the bleeder itself. Fix: the
two latch PMOS are 0.5 um / 0.6 um (qa side) and 0.4 um / 1 um (q side), so
the flip is shorter and weaker, and the inverter NMOS is 0.3 um / 4 um. The
sag fell to 0.6 V at tt and ss_cold in the same runs. The weaker latch moved
every trip point down by 5%, and the divider shares were scaled to recentre
them.

## Rail, shifter and buffers

**Switched limiter drew charge from vddf.** A 40 um gate-switched PMOS in the
clear filter took its channel charge from vddf at every clr edge (0.1 V a
step). Fix: an always-on long PMOS limits the current and a small device
switches it.

**Plain inverter after the filter node let short clears through.** rst rose
39 ns after CLR at ff_hot, so a 50 ns clr cleared a set latch, and its
crossbar current drew down vddf. Fix: a weak-NMOS detector after a larger
filter capacitor, with rst rising 115 to 181 ns after CLR over the corners
(shifter runs outside the project).

**Slow rst edge made each latch fight its reset device.** With a weak PMOS
driving rst, each channel spent 0.1 pC from vddf during a clear (vddf fell to
2.71 V at tt). Fix: a feedback NMOS makes rst snap, cutting it to 0.025 pC a
channel.

**Diode-stacked power-on hold stuck half-way.** At ss_cold the first por
stage stopped at 0.65 V and drew 70 nA. Fix: por is a small latch on VDDL,
set by a wide PMOS while vddf is low and cleared by a weak NMOS against a
weak keeper once vddf passes about 1 V, with leakage only in either state.

**Rail lag above 80 mV at ss_cold.** With 150 kOhm the rail lagged a 10 us
ramp by 95 mV at ss_cold, because the channels and shifter add about 0.4 pF
on vddf. Fix: 120 kOhm with 1 pF.

## Benches

**Timestep too small at regenerative flips.** arming at tt, powerup at
ff_hot and a clear run at the fast, wcs, -20 C crossing stopped with
'timestep too small' at a latch flip or at the loss of supply. Fix: a 5 ns
largest step, a PWL breakpoint at the burst start, and `rshunt=1e12
vntol=1e-5` in the arming and powerup decks. itl4, reltol, gmin and xmu alone
did not help. rshunt is kept out of the quiescent deck, where it would add to
the figure. The arming deck later
replaced them with `chgtol=1e-15` (see Crossings outside CI).

**The 100 MHz ripple was stepped over.** With a 50 ns step, ngspice sampled
the ripple at its zero crossings, and the pins showed 0 mV. Fix: the powerup
deck limits the step to 5 ns and prints the ripple that reached the pins
(`ripple_pp_v`).

**Operating point of four copies took 300 gmin steps.** Newton did not
converge on the shifter's start state with four copies of the IP. Fix:
`.nodeset` of rst, por and vddf in the board include, which cut it to 40
iterations.

**Timestep too small in the burst and quiescent decks at crossings.** After
the channels gained the power-up helpers, `make crossings` stopped the largest
burst's first cycle on 'timestep too small' at two crossings on 1.65 V (ff,
85 C, VDDL 1.08 V, and ss, 85 C, bcs), and the quiescent deck at the
sequencer's reset edge at ss, -20 C, 3.6 V, VDDL 1.32 V. On copies of the four
failing burst decks, chgtol of 1 fC, a 100 ps largest step, rshunt of 1 TOhm
and reltol of 1e-4 each mended some and broke another case or a CI corner.
Fix: vntol of 10 uV in the burst decks, which ran all four and every CI corner.
chgtol of 1 fC ran the quiescent deck at that crossing but stopped it at ss,
-20 C, 2.25 V, so the quiescent deck holds its steps to 5 ns instead, which
ran both and left its figures at tt and ff_hot unchanged.

**Measure output read as figures.** Lines printed by `meas` have the form
name = value, so a bench printed stray figures. Fix: the power-up, arming and
quiescent decks compute their figures with vector expressions.

## Layout of channel 1

**TopMetal1 lead that only touched a MIM top plate.** The kit's DRC deck
flagged MIM.e and TM1.b, and Magic left the lead unconnected, so the gates of
XMNS and XMPS and the top plate of XCNU were open in LVS. Fix: each lead
overlaps the plate by 0.5 to 1 um.

**Thin TopMetal1 slivers beside a MIM top plate.** The cmim PCell insets its
TopMetal1 from the MIM edge by an amount that depends on the size (0.335 um at
13.27 um, 0.03 um at 34.08 um, none at 12.6 and 34.02 um), so a lead drawn to
the MIM edge left a sliver below the minimum width (TM1.a). Fix: each lead
ends inside the plate's TopMetal1 rather than at the MIM edge.

**Bent lag resistors failed LVS.** signoff counts a bent rhigh as
(b + 1) l + b (2 w + ps), which gave 158.03 um against the schematic's
straight 154 um, 2.6% apart. Fix: XRP and XRN of channel 1 are written with
the PCell's own l=16.51u and b=8. The kit model's effective length is then
154.01 um, so the resistance is unchanged within 0.01%. Channels 2 to 4 use
the same bent PCell and the same l and b in their schematics.

**n-well taps joined only through the well.** LVS reported a PMOS source that
reached its net only through the n-well. Fix: the ntap1 bars of each well are
joined on Metal1.

**Salicide block spacing of the side-by-side resistors.** A 0.41 um gap
between the two rhigh bodies broke Sal.b (0.42 um). Fix: 0.46 um.

**Divider plates 0.27 um apart on Metal5.** The Metal5 plates of XCPB (vss)
and XCNT (vdd), both wider than 10 um, faced each other over a 20.85 um run
0.27 um apart, under M5.f's 0.6 um, in channel 1 and so in the macro. The
kit's DRC deck, in the drc check of signoff, and `make rules` both measured
M5.f as the separation of the metal from its own wide part, in which each wide
line's edge shields it from the other wide line, so both passed. Fix: `make
rules` takes its pairs from the space check of the metal alone and keeps those
that run beside a wide line's part, and XCPB is drawn 36.10 by 35.205 um, the area of
its 35.65 um square, so the gap is 0.715 um; XCPT, which stands on XCPB's lower
edge, moves 0.445 um up with it and 0.3 um right, 0.84 um from XCPB's plate.

## Layout of channels 2 to 4 and recentring

**Every extracted channel tripped 3.5 to 5.7% high.** With all four channels
drawn by layout/tdc_ch.py and extracted, the trip bench at tt gave 1.035 to
1.044 V, 1.261 to 1.262 V, 1.522 to 1.523 V and 1.850 V, against 1.003 to
1.010 V, 1.221 V, 1.473 V and 1.791 V on the schematic. Cause: the wiring and
the plate and gate capacitance on yn add to C_NB, so the model bench on the
extraction read s_n of 0.852, 0.710, 0.589 and 0.489 against plate ratios of
0.868, 0.723, 0.600 and 0.497. Fix: C_NT is raised and C_NB lowered by the
trip excess of each channel (3.9, 5.1, 5.0 and 5.7%), with their sum kept near
2 pF, in the schematic and in the layout table. The next trip run at tt gave
1.000 to 1.001 V, 1.199 V, 1.447 to 1.460 V and 1.744 to 1.760 V.

**PMOS backup 8 to 13% above the NMOS path.** On the same first extraction,
V_on/s of the PMOS path in the model bench lay 7.8, 8.7, 10.5 and 12.8% above
that of the NMOS path in channels 1 to 4, more than the 5% backup margin.
Fix: C_PB is raised and C_PT lowered by that excess as well as by the NMOS
path's. The model bench then gave 3.4, 4.6, 4.9 and 5.7%, and a second step
on channel 1 alone (C_PT 7.84 to 8.97 um, C_PB 35.48 to 35.21 um) put its
PMOS path 5.0% above, with the trip points unchanged (trip bench, tt).

## Layout of the rail, shifter and buffer

**TopMetal1 neck at the corner of the rail's plate.** The first tdc_rail
failed TM1.a in the kit's DRC. Cause: the 25.8 um cmim insets its TopMetal1
0.3 um from the MIM, and the 1.64 um lead from the vddf stack met the plate
0.4 um below its lower edge, so only 1.24 um of metal joined them across the
corner. Fix: the lead reaches 1.7 um above the plate's lower edge.

**LEF pins off their metal.** The first LEF of tdc_rail, written by
layout/write_lef.py with every shape moved so that the bounding box began at
0, 0 and the GDS origin given in FOREIGN, failed the lef check of signoff
(`signoff run --only lef` on a trial configuration): every pin was 0.03 um
off its net's metal, because the leaf's bounding box starts at -0.03, -0.03.
Cause: the check reads LEF shapes in the layout's own coordinates. Fix: the
shapes keep their GDS coordinates and ORIGIN moves the lower-left corner to
0, 0, as in LEF. All seven leaves then passed the lef check.

## Sequencer and read benches

**Clear race on a partly synchronised code.** Comparing clear_code with the
registered code alone let a request made one cycle after a partial read clear
a bit that had just passed its synchroniser (case `refuse_partial_code` of
the Icarus test). Fix: the clear starts only if clear_code equals both the
registered code and the next one.

**One analysis per d_cosim session.** The Icarus shim refuses a second
`tran` in the same ngspice session, so calibration and reads cannot be
separate transients. Fix: each read bench calibrates and reads in one
transient, scaling the burst sources with `stop when time`, `alter` and
`resume`.

**Bursts lost after alter.** An altered SIN source gets no breakpoint at its
new start, and with a 10 ns largest step whole bursts were sampled at their
zero crossings. Fix: marker PULSE and PWL sources put an edge at every burst
start, which also holds the sampled peak within 0.2%.

**Time reversal in the Icarus shim.** With the default 1 ns delay of
d_cosim, a rejected SPICE step once gave 'time reversal' from the shim.
Fix: `delay=15n`, above the 10 ns largest step, and bridge edges of 2 ns,
because 0.2 and 1 ns edges gave 'timestep too small' at the clear edges at
ff_hot.

**NaN at reltol 1e-3 in long runs.** With `reltol=1e-3`, most long ladder
runs stopped on a NaN at node VDD about 200 ns after CLR rose. It also
appears with ideal resistors and no standard cells, and under gear, trap and
first-order integration, which points at the sg13_hv PSP devices during a
Newton iteration. Fix: the read benches keep the configuration's
`reltol=1e-4`, under which every run made so far passed. The cause inside
the device model is not found.

**Reset test without a reset edge.** The first run of the reset test gave
`unknown_after_reset = 6`, with clr unknown on every edge and code unknown on
the first two. Cause: rst_n was low from its declaration and the clock was
unknown, so the asynchronous reset of tdc_seq saw no edge. Fix: rst_n starts
unknown and falls 1 ns later, as a reset pin does at power-on, and the test
then gives 0.

**Sequencer bench stalled on a stand-in.** With the stand-in whose fill is one
channel short, the bench hung until its time limit in directed case (a).
Cause: the case timed a burst from the predicted fall of rst, which did not
exist because the clear was predicted refused. Fix: the burst is timed from
the request.

## Crossings outside CI

The powerup and arming decks were run once on the final cells at two
crossings, with the corner's models typed into a copy of each deck: fast
transistors with wcs passives at -20 C and 3.6 V, and fast transistors with
bcs passives at 85 C and 3.0 V. powerup gave code 0 for the fresh and the
gated copy at both, and arming set channel 1 at 85 C and 3.0 V.

**Arming stopped on 'timestep too small' at a clear.** It stopped at the
fast, wcs, -20 C crossing on the cells of af9ec3e (308 ns into the run), and
on the later cells at the ss_cold models, 27 C and 3.0 V (377 ns), in a sweep
of the arming deck over five model sets, four temperatures and three supplies.
Both stops came 110 to 180 ns after CLR rose, while XMN_FB snapped db low and
rst high. Cause: ngspice scales the truncation tolerance of each charge by the
larger of that charge and chgtol (10 fC by default), so the few-fC nodes of
the rst driver and the latches did not shorten the 5 ns step, and the step
that landed in the snap of rst never converged. Fix: `chgtol=1e-15` in the
arming deck in place of `rshunt=1e12 vntol=1e-5`. The step then falls to about
0.1 ns through the snap, all 60 points of the sweep set channel 1, and at tt
the clear moved by 0.2 ns (doc/corners.md).

`make crossings` runs every block's shortest bench and the trip bench at five
crossings (ss with wcs passives at -20 C and 3.6 V, ff with bcs passives at
85 C and 3.0 V, ff with wcs passives at -20 C and at 85 C on 3.6 V, ss with bcs
passives at 85 C and 3.0 V), and the power-up benches with wcs passives at
both ends of temperature and supply for each process. Every row that applies
was met there but supply_order with wcs passives at 85 C (doc/corners.md and
the section Power-up with slow passives and hot transistors below).

## Model

**Model trip points 3.5% off with exact parameters.** With its nominal
parameters, which put channel 1 at exactly 1.0 V, the model tripped at 1.035 V
for a first peak up and 0.964 V for a first peak down (benches/model_trip.sv).
Cause: each lag was advanced over the quiet time before a sample with the new
sample held, so the first sample of a burst, after microseconds without an
event, pulled every lag onto itself. Fix: the lags and the rail are advanced
with the previous sample held, and the new sample is taken after that. The
same run then gave 1.0007 and 0.9992 V.

**Parameter file ignored in Icarus.** A parameter file with channel 1 at
1.2 V left it tripping at every amplitude, with `%cmp/u operand width
mismatch` from vvp. Cause: Icarus 13 compares a string against case labels
of unequal length as vectors of different widths. Fix: the model compares the
names with `==`.

**Bisection of the clear stopped after one step.** The clear deck made its
bisection vectors after its first transient, in that transient's plot, so
`destroy all` in the loop removed them, including the length of the next
transient. Fix: every vector is made before the first analysis.

**Model flat against burst shape.** The model's trip point moved by less than
0.04% from 125 to 500 MHz and from 8 to 50 ns decay (`scripts/plots.py model`
with the tt parameters of `make transfer`), while the transistors at tt moved
channel 1 from 0.961 V at 125 MHz to 1.085 V at 500 MHz, and from 1.055 V at
8 ns decay to 0.992 V at 50 ns (`make plots`, commit b999afb). The model is
then 8.5% high at 125 MHz, 3.9% low at 500 MHz and 5.1% high at 50 ns decay on
channel 1. Cause: V_on is one fixed drive, taken at 250 MHz, while the sensing
inverter needs time to move nout, so a slower or longer first peak fires it at a
lower drive. No fix is built. The model is judged at the benches' burst only,
and the datasheet gives the transistor figures beside the model's line.

## Macro

**Estimated wires refused by LVS.** The first LVS of the drawn macro, in a
signoff run of its configuration, failed on the estimated wire capacitors Cw_
of ip/esd_tdc.spice, since an ideal capacitor has no device in the layout. Fix:
the estimates were dropped from ip/esd_tdc.spice; the wires' capacitance now
comes from the flat extraction of the drawn macro in every bench of the IP.

**Leaf benches left with no top-level wires.** Once the estimates left
ip/esd_tdc.spice, the benches that run one drawn leaf with the rest of the IP
from its schematic (rail_powerup of signoff/tdc_rail.toml and lshift_arming of
signoff/tdc_lshift.toml) ran the schematic top with no wire load at all, and
the channel boards of benches/ch_burst.inc kept the first estimates. Cause: the
estimates were dropped for LVS and nothing took their place outside the flat
macro. The drawn wires are also heavier than estimated: `make wire-loads` (the
macro's flat extraction less each leaf's own, capacitance only) gives 129 fF
on rst and 128 fF on por against 37 fF estimated, 68 fF on vddf against 20 fF,
and 3 fF on each q against 15 fF. Fix: benches/top_wires.inc puts the measured
loads on the schematic top of those two decks, and each channel board carries
a quarter of each bus and its own q wire. With them, lshift_arming, rail_powerup
and ch1_burst stay met at tt (`signoff sim` of each at tt, run before the
commit that adds the loads), and every row of the leaves' configurations is
met at every corner in the clean-clone CI run on commit d587bc8. The IP's own
schematic top keeps no wire loads, since LVS refuses them there; a schematic
run of the whole IP (`signoff sim ... --schematic`) has none.

**Over the area budget.** The macro first measured 396.55 by 93.35 um,
37,018 um2 in LVS, 23% over the 30,000 um2 budget. Cause: the seven leaves
alone took about 26,070 um2 (the four channels about 23,680), so 30,000 left
under 4,000 um2 for the straps, the bottom strip of buffers and bus tracks,
the gaps between channels and the column that holds the shifter and the rail.
With the self-test it measures 411.75 by 93.35 um, 38,437 um2, 28% over: each
channel grew 2.0 um wider for its switches, and the pitch grew from 82.2 to
86.0 um for the three new entries of each channel. The test driver sits in the
empty space above the shifter. Not fixed: a smaller macro needs more compact
channels, whose capacitor plates leave unused area inside each channel, which
reopens each channel's layout and its recentring on the extraction.

**A fault's rebuild failed in CI on a file of the kit.** In the clean-clone
CI run of commit 0c5e520, the rebuild (`make layout`) of the planted fault
circuit_divider_share in signoff/esd_tdc.toml stopped with "No such file or
directory: '/tmp/rfpmos_code_pre.py'" from the kit's KLayout PCell library, so
the faults check failed. Cause, read from the library's code and not
reproduced: it writes each preprocessed PCell module to a fixed name in the
temporary folder, imports it and deletes it, so two KLayout runs at once can
delete each other's file, and CI ran the rebuild beside other configurations
that build the same cells. Fix: every KLayout run of the Makefile that loads the kit's PCells, the
KLayout run of tests/test_rules.py and each configuration that .ci/run starts
get a temporary folder of their own.

## Self-test

**First tap switch drew its charge from vddf.** The first cut lifted yn of
each channel from vddf through a PMOS switch (cascoded, because yn swings about
2 V below VSS in the largest burst and a lone switch would have seen 5.65 V
from drain to source at ff_hot). In `signoff sim signoff/esd_tdc.toml selftest
--corner tt --schematic`, a 40 ns pulse on TESTN set no channel: yn of channel
4 rose to only 0.42 to 0.61 V while the switch node tm fell from 2.5 V to
0.97 V. Cause: vddf comes through 120 kOhm from a 1 pF reservoir, and four 2 pF
taps need about ten times its charge. The same switch on an ideal 3.3 V source
lifted a 2 pF tap to 2 V in 18 ns (scratch deck, tt). Fix: yn is lifted from
VDDL, which is always on and stiff, through an NMOS (gate on tn at vddf level)
and a PMOS with its gate on VSS in an n-well of its own on tm. The NMOS blocks
the tap's swing above VDDL and the PMOS its swing below VSS, so neither device
conducts in a burst while the test inputs are low, and no n-well junction on
the tap can be forward biased. The PMOS has only VDDL across it, so it lifts a
2 pF tap past 0.8 V in 77 ns at ss, -20 C and 1.08 V (scratch deck), and the
test pulse was made 200 ns long.

**Test bus driver took the slow side of the shifter.** In the same first run
the tnb driver of tdc_test took its input from the side of the cross-coupled
shifter that rises through the 4 um long load, which crossed the inverter
threshold only near the end of the 40 ns pulse. Fix: both bus drivers take the
side that the 4 um wide NMOS pulls down, so tn and tp follow the test inputs
within a few ns (TESTP to the last code bit 5.8 ns at tt, schematic).

**Self-test bench stopped on 'timestep too small'.** With a largest step of
10 ns, the selftest deck stopped at tt at 5.83 us, as rst snapped high in the
first clear. Fix: a largest step of 5 ns, as in the arming benches; the deck
then ran at all three corners.

**Self-test switches doubled the CPU time of the trip bench.** In the
clean-clone CI run on commit 5cfe17b, the whole run took 95.5 minutes of CPU
against 76.1 before the self-test. One `signoff sim signoff/esd_tdc.toml trip
--corner tt --samples 0` on the flat macro took 104 s of CPU on commit 49b6431
and 219 s on commit 5cfe17b, with the same trip points. Cause: the operating
point that starts each trial. The switch node tm of each channel floats between
two off devices and settles near VSS only through its n-well's leakage, so the
operating point took about 800 Newton iterations in gmin stepping against
about 270 without the cascode PMOS (scratch copies of the run with one device
type removed: 122 s without XMTC, 130 s without XMTP). Fix: benches/board.inc
sets a nodeset of 0 V on tm of every channel and on the tn and tp buses. The
same trip run then took 138 s, with the same trip points.

## Second bank

**Clamping the pull-down gate above vddf overstressed the bleeder.** The first
fix for the PMOS path on a 1.8 V supply took XMPC's drain straight to bm and
clamped bm with a PMOS from bm to vddf (gate and n-well on vddf). In
`signoff sim signoff/esd_tdc.toml burst_vdd_pos --corner ff_hot --schematic`,
the bleeder of channel 1 then saw 5.69 V from drain to source. Cause: the
sensing device delivers about a milliampere at the burst's peak, which a small
clamp can't hold, and a clamp large enough to hold it would dump that current
into vddf, which has only its 1 pF reservoir. Fix: no clamp. A PMOS pass device
(gate on VSS, in its own n-well on np) hands np to bm at its full level, and
the bleeder is split into two halves in series, so bm may follow np to the
burst's peak. The same run then gave at most 5.00 V, on the upper half of the
bleeder.

**The direct drive set every latch when VDDL came up last.** The same first
fix gave code 15 in `signoff sim signoff/esd_tdc_io.toml supply_order --corner
tt --schematic`, while the committed circuit gave 0 on a clean worktree. A
scratch copy of the run with extra probes showed bm of channel 1 at 0.41 V when
vddf was 0.61 V, 5 us into the ramp, and the latch set 1 us later. Cause: XMPC's
drain junction, in the n-well on VDD, couples the ramp into bm while the
bleeder, gated by vddf, is still off, and with VDDL at 0 por does not hold q.
The NMOS follower had blocked np from bm until vddf was a threshold up. A
scratch copy without the clamp set the latch too. Fix: the PMOS pass device
blocks np until np is a threshold above VSS. Scratch copies kept bm at most at
0.195 V with l = 0.45 um and at 0.087 V with l = 1 um, and every latch clear;
the pass device is 1 um long. The supply-order bench then gave code 0 at tt
with 10 mismatch samples (schematic).

**Model bench's clear deck stopped on a 1.8 V supply.** With the weak pull-up
on node a of the shifter, the clear deck of the model bench stopped on
'timestep too small' at node a on the first clr edge at tt on 1.8 V. Fix: the
deck tightens chgtol to 1 fC, as the arming and self-test benches do, and then
ran.

**The PMOS path moved away from the NMOS path.** With the pass device, the
model bench at tt (schematic) found V_on of the PMOS path at 1.002 V on 3.3 V
and 0.924 V on 1.8 V, against 0.866 and 0.827 V for the NMOS path, so with the
committed shares the PMOS path of channel 1 tripped 10.5% above the NMOS path
on the first bank and 6.7% on the second. Fix: the PMOS shares were raised by
1.5 to 2.6%. Every later change to the PMOS path (np's bleeder and C_NP, the
wider pass device, the shorter bleeder halves) moved V_on again, and the shares
were raised once more, with channel 1's top plate at 3 um. The model bench on
the flat macro at tt then put V_on of the PMOS path at 1.076 V on 3.3 V and
0.991 V on 1.8 V, against 0.901 and 0.854 V for the NMOS path, so the PMOS path
trips 5.2 to 7.4% above the NMOS path on the first bank and 2.1 to 4.2% on the
second, the most in channel 1. One set of plates can't put both banks at 5%,
because the two paths' V_on differ by 3% more on 3.3 V than on 1.8 V.

**np floated, and each mismatch sample took four times as long.** With the
PMOS pass device, every mismatch sample of the trip bench in `signoff run
signoff/esd_tdc_io.toml` took about 13 minutes against 3 minutes for the
corners, and each of its operating points failed gmin and source stepping.
Cause: np rests between XMPC and the pass device, both below threshold, with
nothing else to define it. Scratch copies of one sample's operating point took
58 s against 8 s for the committed circuit (schematic, 1.8 V), and 8 s with
the NMOS follower put back. Fix: a third weak bleeder from np into the middle
node of the split bleeder, so np rests at VSS; the same scratch operating
point then took 7 s.

**The TESTP shifter set every PMOS path while VDDL was down.** With the weak
pull-up on pa, `signoff sim signoff/esd_tdc_io.toml supply_order --schematic`
still gave code 15 at ff_hot (1.95 V, 85 C) while tt and ss_cold gave 0. A
scratch copy with probes showed pa and pb near half of vddf while vddf passed
0.5 to 0.75 V, where the pull-up was below threshold, and tp at 0.57 to
0.65 V, which pulled xp of channel 1 down to 0.065 V and fired its PMOS path.
Fix: tp is driven on VDDL by two inverters from TESTP, with no shifter, as tn
is, so it is low whenever VDDL is down. The switch XMTP then sees only VDDL on
its gate and is 4 um wide, against 1 um on vddf. The same scratch copy then
left every latch clear.

**The pass device let the ramp through at ff_hot on 3.6 V.** With tp on VDDL,
`signoff sim signoff/esd_tdc.toml supply_order --schematic` still gave code 3
at ff_hot. A scratch copy with probes showed np of channel 1 at 0.43 V and bm
at 0.42 V when VDD was 0.55 V and vddf 0.51 V, 3 us into the ramp, and the
latch set there. Cause: XMPC's drain junction in the n-well on VDD couples the
ramp into np, about 80% of it, and the 3.6 V ramp is twice as steep as the
1.8 V one, while at 85 C the pass device's threshold is lower and the bleeders,
gated by vddf, are still below threshold. Fix: a MIM from np to VSS (C_NP)
divides that coupling. The same scratch copy kept np at most at 0.27 V and bm
at 0.13 V with 20 fF, and every latch clear; with 40 fF, 0.17 and 0.11 V. But
20 fF raised V_on of the PMOS path from 0.924 to 1.022 V on 1.8 V (model bench,
tt, schematic), past what a share below 1 can bring back to about 5% above the
NMOS path in channel 1. The pass device was widened from 0.3 to 1 um so bm keeps
up with np, and C_NP is 10 fF: V_on 0.967 V, and in the scratch copy np at most
0.37 V, bm 0.25 V, every latch clear at ff_hot on 3.6 V.

**The bleeders saw 5.6 V at the slow and cold crossing.** `make crossings`
on the flat macro put the np bleeder of channel 1 at 5.60 V from drain to
source at ss, -20 C and 3.6 V in all four burst benches, over the 5.3 V row,
while every corner of CI stayed under it. Cause: np and bm jump to the
burst's peak within a nanosecond, and the upper halves of the bleeders, 10 um
long and slow at -20 C, could not lift the middle node bmh that fast, so the
whole jump stood across them. Fix: the two upper halves (XMPB and XMPN) are
2 um long, and the lower half alone, still 10 um long, sets the bleeders'
current. `signoff sim signoff/esd_tdc.toml burst_vdd_pos --corner ss_cold --at
vdd=3.6 --at vddl=1.32 --schematic` then gave at most 4.55 V (XMTP of channel
4), and 4.70 V with 4 um upper halves.

## Power-up with slow passives and hot transistors

**A 10 us ramp set channels 1 and 2 with wcs passives at 85 C.** On the flat
macro of commit 64b345e, `signoff sim corners/crossings.toml powerup
supply_order --corner ff_wcs_hot` (ff, 85 C, 3.6 V, VDDL 1.32 V, wcs rhigh and
MIM) gave code 1 for the fresh and for the gated copy of the powerup bench and
code 3 in supply_order, and at tt_wcs_hot (tt, 85 C, 3.6 V) the fresh copy and
supply_order gave 1. No earlier run had put long lags beside hot or fast
transistors: the corners pair wcs passives with slow transistors at -20 C, and
the lag budget took the longest lag as the worst case. Cause: in a 10 us ramp
to 3.6 V the lags leave yn of channel 1 0.39 V up and xp 0.42 V below VDD
(exploratory deck of the whole schematic with the measured top-level wire
loads, 5 Ohm rails and an ideal VDDL, at ff_wcs_hot). Against their bleeders,
whose drive comes from vddf, the sensing paths of channel 1 fire at 0.30 to
0.35 V (NMOS) and 0.35 to 0.40 V (PMOS) of gate drive at 1 V of vddf, and at
about 0.45 V at 3.6 V (DC sweep of channel 1 with its taps forced, ff, 85 C,
schematic). Early in the ramp both paths pulled qa low while por held q low,
and the two latch PMOS fought them with 2.6 and 1.2 uA in each of channels 1
and 2 (series meters in a scratch copy of the exploratory deck), drawn from
vddf through the rail's 120 kOhm. vddf stayed under 1 V while VDD rose to 2 V,
so the bleeders stayed weak and por held until 7 us, and q rose when por let
go.

Fix, in four recorded attempts, each judged by exploratory decks (the one
above, or the flat extraction with the netlist edited to match) on 10 us ramps
at tt, ss and ff with wcs passives at -20 and 85 C and on 3.0 and 3.6 V, and
on 8 us ramps at seven of those crossings for margin:

1. Bleeders ten times stronger (XMNB 0.3/2 um, the lower half XMPB2
   0.3/1 um) cleared every 10 us ramp, but an 8 us ramp still set channel 1 at
   ff, 85 C, 3.6 V through the same sag of vddf, and the strong lower half held
   bmh down, so XMPN saw 5.12 V in the 2.275 V burst at ff_hot (burst benches,
   schematic).
2. A PMOS header on the latch pull-ups, off while por is high, took the fight
   away, with the bleeder halves rebalanced. A lower half on vddf of 0.3/1.5 um
   raised V_on of the PMOS path from 1.017 to 1.104 V on 3.3 V and from 0.948
   to 1.072 V on 1.8 V (model bench, tt, schematic with the wire loads in the
   top cell), because its current grows with vddf; a lower half on VDDL moved
   V_on by -1.9 and +2.4% only. The header was drawn, and `make crossings` then
   found the gated copy of the powerup bench set again at ss, -20 C, 3.6 V, and
   the exploratory deck on the extraction at ss_cold on 3.0 V too. Switching a
   set latch off kicked qa 0.25 V below VSS through the gates on q as XMPO
   pulled q down, and with the header off nothing lifted qa before por let go,
   so q won. A weak direct pull-up of qa (0.3/10 um, gate on q) added enough
   gate capacitance from q to the vddf well that the latch powered up set with
   VDDL down at tt, and 0.3/3 um did the same at ss_cold. A header on the q
   side alone kept only 9 us of ramp margin.
3. No header, and bleeders that draw their drive from VDDL where vddf is still
   low. XMPB3 (0.3/4 um, gate on VDDL, 0.9 to 2.2 uA at any vddf) is a second
   lower half of the PMOS path's bleeder, and the upper halves XMPB and XMPN
   are 0.3/0.45 um, so they pass it at 1 V of vddf while bmh still follows a
   burst. XMNB is 0.3/2 um for vddf above about 1.1 V. For nout a helper
   NMOS from vddf with its gate on VDDL held nout up to VDDL less a threshold,
   and every ramp of the sweep stayed clear, but `make crossings` then found
   no channel set by TESTN at ss, -20 C, 3.6 V: while the test holds yn up for
   microseconds, each helper fed the sensing device from vddf, and vddf fell
   from 3.6 to 0.2 V and raised por. Fed from VDDL instead (diode-connected),
   the helper passed the self-test, but with VDD switched off it drew current
   from VDDL through nout and XMNB into vddf, which stood at 0.08 to 0.13 V in
   the gated copy of the powerup bench against 0.005 to 0.02 V before.
4. This change: the helper XMNH takes its drain from vddf and its gate from
   por, so it holds nout up with vddf only while por is high, and XMNB takes
   over when por falls. The latch is unchanged. Channel 1's NMOS path then
   needs 0.40 to 0.45 V of gate drive at 1 V of vddf and more than 0.45 V from
   1.1 V up, and its PMOS path 0.45 to 0.50 V from 0.8 V of vddf up (DC sweep
   as above with XMPB3 and XMNB). On the extraction edited to match, every
   10 us ramp stayed clear, every 8 us ramp but the one at ff, -20 C, 3.6 V,
   where the 1.6 us lag lifts yn by 0.62 V, and the gated copy stayed clear at
   six corners. XMNB moved the first bank's trip points at tt up by 1.7 to
   3.5% (trip bench on the extraction).

**Supply order with wcs passives at 85 C is not mended.** With VDDL held at 0
until VDD has settled, supply_order still gives code 3 at ff, 85 C, wcs on 3.0
and 3.6 V, as before the change. With VDDL down neither por, XMNH nor XMPB3
acts, and the PMOS path fires through the pass device at 0.5 to 0.9 V of VDD,
before any bleeder driven from vddf conducts. A pass device of 1/4 um cleared
every crossing in the exploratory deck but left the PMOS path unset on 1.8 V
within the model bench's bracket, and XMPB2 at 0.3/4 um cleared tt but not ff.
The case is listed as a miss in doc/corners.md.

## Planted faults

**C_NU returned to VSS was not caught.** The first circuit fault tried, C_NU of
channel 2 with its lower plate on VSS instead of vddf, left the powerup bench
at code 0 at tt (`signoff sim signoff/esd_tdc.toml powerup --corner tt` on a
patched copy). Cause: the weak bleeder lifts nout with vddf during the 10 us
ramp, and por holds q low until vddf passes about 1 V. Fix: the planted fault
takes the gate of XMDN in channel 3 from nout instead of gdn, which sets the
channel with no burst and fails `vdd_pos_clear`.

**Divider slip in channel 4.** C_NB of channel 4 typed with channel 1's value
(w=13.27u l=13.27u) raised s_n of channel 4 from 0.49 to 0.77 in the model
bench and lowered the trip point of channel 4 to 1.12 V in the trip bench at tt
(both on a patched copy), under the 1.3125 V limit of `trip_ch4`. The model
followed within 0.6%. The fault run of `signoff run --only faults` put channel
4 at 1.00 to 1.24 V over the three corners. This is the planted fault
`circuit_divider_share`. Once channel 4 was drawn and recentred, the patch
types the slip into the layout table too, with channel 1's recentred value
(w=11.43u l=11.43u), and the trip bench at tt on a patched copy put channel 4
at 1.09 V.

## Sequencer flow

**Synthesis would have run with a clock period of 0.** The first
constraint.sdc gave `create_clock -period $period`, and the platform takes
ABC_CLOCK_PERIOD_IN_PS from the first `set clk_period` line or the first
literal `-period` value of the SDC, so `make print-ABC_CLOCK_PERIOD_IN_PS`
showed 0. Fix: the period is set as `set clk_period 20.0`, which gives 20000 ps.

**Per-corner slack could not be reported by corner.** In the first
flow/final_checks.tcl, `report_worst_slack -corner slow` stopped with
STA-0562, because the OpenROAD here (26Q2) has no corner option on that
command and takes the worst over every scene, and `set_scene slow` stops with
'invalid command name "set_scene_cmd"'. Fix: each corner is reported with
`report_checks -scenes CORNER -format slack_only` by path group, and
report_worst_slack is kept for the worst of both corners, which
scripts/flow_figures.py must find equal to the worst of the two corners.
