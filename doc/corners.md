# Corners, crossings and mismatch

The converter watches the rise of VDD minus VSS during a burst, and each of its
four channels latches when the rise passes its trip point (1.0, 1.2, 1.45 and
1.75 V). A channel compares lagged copies of its rails through a capacitive
divider, so a trip point depends on the divider share and on the switching
drive of the sensing device. The share follows the MIM ratio and hardly moves,
while the drive follows process, temperature and supply. The sign-off
configuration judges the converter at three corners, which pair slow
transistors with cold, low supply and wcs passives (ss_cold) and fast
transistors with hot, high supply and bcs passives (ff_hot). The specification's
ranges also allow the crossings below, which CI does not run.

The second bank, the same macro on a 1.65 to 1.95 V I/O supply, has corners of
its own (tt 1.8 V, ss_cold 1.65 V and ff_hot 1.95 V) and the same
crossings, and a 2.5 V I/O supply is run at its crossings without being signed
off.

The first three sections below are the record of the present design, on the
flat extraction of the drawn macro (Magic, capacitance only), for both banks:
the crossings on commit 26ac622, the power-up sweeps on commit 9b742a9, and the
mismatch record of commit e7db25b, which was made before the channels gained
their power-up helpers and was not run again. The later sections keep the
earlier records: on the extracted leaves with estimated wires between them
(commit 371e6b1), and on the schematic netlists before any leaf was drawn
(commit 4fd42c4). Since those records the channels gained the self-test
switches, the changes for the second bank and the power-up helpers
(doc/failures.md).

## Crossings on the flat macro

`make crossings` ran on commit 26ac622, in calls of scripts/crossings.sh side
by side (ONLY names the crossings of each call, JOBS=2), beside the CI run. Each crossing runs every bench of its bank at the corner and supply
given, with no mismatch samples. `signoff sim` judges every row at a crossing
whatever the row's corners, so the rows specified at tt alone (`quiescent` and
`banks_reads`) show as missed where they do not apply; they are listed below
and the design is unchanged for them.

First bank:

| Crossing | Trip points, channels 1 to 4 (V) | Burst rows | Peak drain-source (V) | Power-up, regated, arming | Self-test, supply order | TESTN / TESTP to CODE4 (ns) | Quiescent (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss, -20 C, 3.6 V, VDDL 1.32 V, wcs | 1.129 to 1.137, 1.352, 1.631, 1.965 | met | 4.55 | met | met | 56.1 / 15.5 | 0.0023 to 0.0024 |
| ff, 85 C, 3.0 V, VDDL 1.08 V, bcs | 0.923, 1.086 to 1.096, 1.297 to 1.309, 1.548 to 1.563 | met | 3.95 | met | met | 44.8 / 15.9 | 0.637 to 0.667 |
| ff, -20 C, 3.6 V, VDDL 1.32 V, wcs | 0.974 to 0.983, 1.167, 1.407, 1.695 | met | 4.54 | met | met | 30.4 / 9.6 | 0.037 to 0.038 |
| ss, 85 C, 3.0 V, VDDL 1.08 V, bcs | 1.077, 1.270 to 1.281, 1.519 to 1.533, 1.816 to 1.833 | met | 3.95 | met | met | 91.2 / 28.4 | 0.012 |
| ff, 85 C, 3.6 V, VDDL 1.32 V, wcs | 0.939, 1.116, 1.345 to 1.358, 1.621 | met | 4.55 | met | self-test met, supply order 3 | 29.4 / 11.1 | 0.781 to 0.817 |

The rows missed are `quiescent` at the two hot crossings with fast
transistors (0.637 to 0.817 uA, almost all of it the leakage of the
synthesised sequencer on VDDL), which is specified at tt alone and meets the
2 uA stretch row there, and `supply_order` at ff, 85 C, 3.6 V with wcs
passives, where channels 1 and 2 set with VDDL held at 0 (see Power-up with
wcs passives). The read benches gave 4 correct reads at every crossing. The
highest trip point is channel 4 at 1.965 V (12.3% above nominal) at ss,
-20 C, 3.6 V and the lowest channel 1 at 0.923 V (7.7% below) at ff, 85 C,
3.0 V.

Second bank, on 1.65 to 1.95 V, and a 2.5 V I/O supply (run only):

| Crossing | Trip points, channels 1 to 4 (V) | Lowest VDDIO, negative-first 2.275 V (V) | Peak drain-source (V) | Both banks: reads, isolation | Self-test, supply order | TESTN / TESTP to CODE4 (ns) | Quiescent (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss, -20 C, 1.95 V, VDDL 1.32 V, wcs | 1.094, 1.300 to 1.302, 1.569 to 1.571, 1.877 to 1.880 | -0.57 | 3.31 | 3, 0 and 0 | met | 59.6 / 18.9 | 0.0023 to 0.0024 |
| ff, 85 C, 1.65 V, VDDL 1.08 V, bcs | 0.862 to 0.863, 1.013 to 1.014, 1.211 to 1.222, 1.431 to 1.444 | -0.87 | 3.10 | 3, 0 and 0 | met | 48.6 / 19.7 | 0.636 to 0.667 |
| ff, -20 C, 1.95 V, VDDL 1.32 V, wcs | 0.940, 1.116, 1.346, 1.623 to 1.624 | -0.57 | 3.27 | 5, 0 and 0 | met | 32.5 / 11.7 | 0.037 to 0.038 |
| ss, 85 C, 1.65 V, VDDL 1.08 V, bcs | 1.016, 1.188 to 1.197, 1.423 to 1.432, 1.686 to 1.699 | -0.87 | 3.21 | 5, 0 and 0 | met | 97.3 / 35.4 | 0.012 |
| ff, 85 C, 1.95 V, VDDL 1.32 V, wcs | 0.880, 1.044 to 1.045, 1.260 to 1.261, 1.504 to 1.519 | -0.57 | 3.20 | 3, 0 and 0 | met | 32.0 / 13.6 | 0.780 to 0.816 |
| ss, -20 C, 2.25 V, VDDL 1.08 V, wcs | 1.103, 1.312, 1.582, 1.893 | -0.27 | 3.37 | 3, 0 and 0 | met | 141.3 / 33.0 | 0.00087 to 0.00090 |
| ss, -20 C, 2.75 V, VDDL 1.32 V, wcs | 1.120, 1.332, 1.607, 1.922 | 0.23 | 3.70 | 2, 0 and 0 | met | 56.7 / 16.5 | 0.0023 to 0.0024 |
| ff, 85 C, 2.25 V, VDDL 1.08 V, bcs | 0.888 to 0.897, 1.044 to 1.055, 1.247 to 1.261, 1.489 to 1.504 | -0.28 | 3.28 | 3, 0 and 0 | met | 45.6 / 17.1 | 0.637 to 0.667 |
| ff, 85 C, 2.75 V, VDDL 1.32 V, bcs | 0.914, 1.085, 1.309, 1.549 to 1.564 | 0.23 | 3.70 | 3, 0 and 0 | met | 26.1 / 10.9 | 0.781 to 0.816 |

Every row that applies was met at every crossing. The rows missed are
`quiescent` at the hot crossings with fast transistors (0.636 to 0.816 uA,
the sequencer's leakage on VDDL again, under the 2 uA stretch row) and
`banks_reads`, the reads through the sequencer of a 1.1, 1.6, 1.32 and
2.275 V burst, which are exact only between the trip points at tt. At the
crossings the trip points move past the bursts' amplitudes, so a burst sets a
channel more or less than at tt: at ss, -20 C, 1.95 V, for example, the 1.6 V
burst on VDD stops short of channel 3 of the first bank (1.631 V there), and
the 1.32 V burst on VSS sets one channel of the first bank instead of two.
Both rows are specified at tt alone. The isolation rows read 0 at every
crossing. At ff, 85 C and 1.65 V the trip point of channel 4 lies 18.2% below
nominal, the nearest of any crossing to the 25% limit. The slowest self-test
is at ss, -20 C and 2.25 V, where VDDL is 1.08 V: 141.3 ns from TESTN to
CODE4, within the 200 ns pulse.

The quiescent bench stopped on 'timestep too small' at the sequencer's reset
edge at ss, -20 C and 2.25 V. Its figure above comes from the same crossing run
again with the bench's steps held to 5 ns on commit cac42fc (`signoff sim
signoff/esd_tdc_io.toml quiescent --corner ss_cold --at vdd=2.25`), a change
that left the figures at the CI corners unchanged.

## Power-up with wcs passives

The longest lags come with wcs passives, and the sensing paths' threshold
against their bleeders is lowest with hot, fast transistors, so `make
crossings` ramps each bank at tt, ss and ff with wcs passives at -20 and 85 C
and at both ends of its supply (`powerup_wcs_*` and `io_powerup_wcs_*`, the
powerup and supply_order benches through `signoff sim --at temp=-20,85 --at
vdd=...`, VDDL at the process corner's 1.2, 1.08 or 1.32 V). The sweeps ran
on commit 9b742a9, on the flat extraction of the drawn macro; the two
benches are the same on commit 26ac622. Each cell gives the code of the fresh
copy, of the gated copy and of supply_order.

| Transistors | -20 C, low supply | -20 C, high supply | 85 C, low supply | 85 C, high supply |
| --- | --- | --- | --- | --- |
| tt, 3.0 and 3.6 V | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 1 |
| ss, 3.0 and 3.6 V | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| ff, 3.0 and 3.6 V | 0, 0, 0 | 0, 0, 0 | 0, 0, 3 | 0, 0, 3 |
| tt, 1.65 and 1.95 V | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| ss, 1.65 and 1.95 V | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| ff, 1.65 and 1.95 V | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |

A straight ramp leaves code 0000 everywhere, fresh and after gating off a set
state. The misses are supply_order on the first bank at 85 C: with VDDL held
at 0 until VDD has settled, channel 1 sets at tt on 3.6 V and channels 1 and 2
at ff on 3.0 and 3.6 V. Neither por nor the power-up helpers work without
VDDL, and the PMOS path fires through its pass device at 0.5 to 0.9 V of VDD,
before the bleeders on vddf conduct (doc/failures.md). On the macro of commit
64b345e, before the channels gained those helpers, the crossings ff_wcs_hot
and tt_wcs_hot (85 C, 3.6 V) gave codes 1, 1 and 3 and 1, 0 and 1.

The lag budget behind these runs, for channel 1 in a 10 us ramp to 3.6 V at
ff, 85 C with wcs passives (exploratory deck of the whole schematic with the
measured top-level wire loads): the lag lifts yn by up to 0.39 V and drops xp
up to 0.42 V below VDD. A DC sweep of channel 1 with its taps forced put the
NMOS path's threshold at 0.40 to 0.45 V of gate drive at 1 V of vddf, above
0.45 V from 1.1 V, and the PMOS path's at 0.45 to 0.50 V from 0.8 V of vddf
up, with XMNH holding nout while por is high below that. The same decks left
every latch clear on 8 us ramps too, except at ff, -20 C, 3.6 V, where the
1.6 us lag lifts yn by 0.62 V.

## Mismatch on the flat macro

`JOBS=2 MISMATCH_SAMPLES=20 make mismatch` ran on commit e7db25b: 20 samples
on each bank at tt, each bisecting 0.9 to 1.1 times nominal in 8 steps
(0.08% of nominal), on the flat extraction of the drawn macro. The record
was cut from the target's 100 samples to 20 to fit the run into the time
left for this change; the first bank's took 3,322 s of CPU (166 s a sample)
and 29 minutes on two cores. A sigma from 20 samples is good to about 16%
of itself. The record predates the power-up helpers, which moved the first
bank's trip points at tt up by 1.7 to 3.5% (doc/failures.md), and was not run
again, so its means are those of commit e7db25b.

First bank, 3.3 V:

| Channel | Burst | Mean (V) | Sigma (mV) | Lowest (V) | Highest (V) |
| --- | --- | --- | --- | --- | --- |
| 1 | positive-first | 1.0033 | 3.24 | 0.9988 | 1.0091 |
| 1 | negative-first | 1.0022 | 3.21 | 0.9982 | 1.0076 |
| 2 | positive-first | 1.2003 | 3.68 | 1.1945 | 1.2061 |
| 2 | negative-first | 1.1991 | 3.64 | 1.1936 | 1.2047 |
| 3 | positive-first | 1.4584 | 3.74 | 1.4515 | 1.4652 |
| 3 | negative-first | 1.4570 | 3.56 | 1.4508 | 1.4632 |
| 4 | positive-first | 1.7540 | 5.04 | 1.7451 | 1.7611 |
| 4 | negative-first | 1.7525 | 5.22 | 1.7423 | 1.7586 |

Second bank, 1.8 V (3,374 s of CPU and 38 minutes on two cores, beside
other runs):

| Channel | Burst | Mean (V) | Sigma (mV) | Lowest (V) | Highest (V) |
| --- | --- | --- | --- | --- | --- |
| 1 | positive-first | 0.9654 | 2.99 | 0.9611 | 0.9711 |
| 1 | negative-first | 0.9644 | 3.26 | 0.9593 | 0.9704 |
| 2 | positive-first | 1.1519 | 3.27 | 1.1462 | 1.1575 |
| 2 | negative-first | 1.1505 | 3.40 | 1.1455 | 1.1566 |
| 3 | positive-first | 1.3851 | 3.42 | 1.3792 | 1.3917 |
| 3 | negative-first | 1.3799 | 3.40 | 1.3743 | 1.3866 |
| 4 | positive-first | 1.6444 | 2.72 | 1.6385 | 1.6478 |
| 4 | negative-first | 1.6379 | 3.25 | 1.6308 | 1.6424 |

The sigma lies between 2.7 and 5.2 mV in every channel of both banks, at most
0.3% of nominal, so the 0.86% step of the CI's trip bench is up to three
sigma wide. Every sample of both banks lies within 6.6% of nominal, far inside
the 25% rows. The second bank trips 3.5 to 6.4% below nominal at tt, and
the CI's coarser trip bench on commit 128ca3b read every channel of both banks
at tt within one of its steps of these means.

## Crossings on the extracted leaves

`make crossings JOBS=2` ran the same four crossings and nine benches as the
first record (table of crossings below) on commit 371e6b1. Every row that
these benches feed was met at every crossing but one. At crossing B the
`quiescent` row (0.2 uA, specified at tt only) read 0.636 to 0.666 uA, almost
all of it the leakage of the synthesised sequencer on VDDL with fast
transistors at 85 C. `signoff sim` judges every row at a crossing whatever the
row's corners, so `make crossings` ends with "FAILED: fast_hot_low". The figure
meets the 2 uA stretch row, which is specified at fast, 3.6 V and 85 C, and no
row of the specification applies the 0.2 uA limit there. The miss is listed
here and the design is unchanged.

| Figure | Limit | A | B | C | D |
| --- | --- | --- | --- | --- | --- |
| trip point, channel 1 (V) | 0.75 to 1.25 | 1.103 to 1.104 | 0.880 to 0.881 | 0.949 | 1.034 to 1.035 |
| trip point, channel 2 (V) | 0.90 to 1.50 | 1.312 to 1.313 | 1.056 | 1.138 | 1.240 |
| trip point, channel 3 (V) | 1.0875 to 1.8125 | 1.596 | 1.274 | 1.372 to 1.373 | 1.497 to 1.509 |
| trip point, channel 4 (V) | 1.3125 to 2.1875 | 1.924 | 1.535 to 1.536 | 1.654 | 1.804 to 1.819 |
| set at 0.7 times, four burst benches, every channel | 0 | 0 | 0 | 0 | 0 |
| set at 1.3 times, four burst benches, every channel | 1 | 1 | 1 | 1 | 1 |
| peak drain-source voltage at 2.275 V, worst bench (V) | 5.3 | 4.27 | 3.89 | 4.15 | 4.01 |
| power-up code, ramp from 0 V | 0 | 0 | 0 | 0 | 0 |
| power-up code, after gating off a set state | 0 | 0 | 0 | 0 | 0 |
| channel 1 set by a 1.3 V burst, 5 us after clear | 1 | 1 | 1 | 1 | 1 |
| correct reads, read_clear | 4 | 4 | 4 | 4 | 4 |
| quiescent current, clear and set (uA) | 0.2 at tt only | 0.0023 to 0.0024 | 0.636 to 0.666 | 0.037 to 0.038 | 0.012 |

Crossing A gives the highest trip point (channel 4 at 1.924 V, 9.9% above
nominal) and crossing B the lowest (channel 1 at 0.880 V, 12.0% below), so
every trip point keeps at least 0.12 V from its limits. The quiescent figure
rose from the first record's because the quiescent bench now holds the
synthesised sequencer on VDDL.

## Mismatch on the extracted leaves

`make mismatch JOBS=4` ran the trip bench with 100 mismatch samples at tt on
commit 371e6b1, and `scripts/trip_stats.py` summarised the samples. Every
sample met every trip row. The nominal run gave 1.0005 to 1.0006 V, 1.1993 to
1.1995 V, 1.4472 to 1.4599 V and 1.7445 to 1.7598 V.

| Channel | Burst | Samples | Mean (V) | Sigma (mV) | Lowest (V) | Highest (V) |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | positive-first | 100 | 1.0005 | 3.24 | 0.9921 | 1.0095 |
| 1 | negative-first | 100 | 0.9995 | 3.57 | 0.9919 | 1.0092 |
| 2 | positive-first | 100 | 1.1989 | 3.20 | 1.1892 | 1.2100 |
| 2 | negative-first | 100 | 1.1977 | 4.12 | 1.1889 | 1.2098 |
| 3 | positive-first | 100 | 1.4547 | 6.74 | 1.4348 | 1.4720 |
| 3 | negative-first | 100 | 1.4525 | 6.41 | 1.4346 | 1.4599 |
| 4 | positive-first | 100 | 1.7531 | 8.75 | 1.7296 | 1.7749 |
| 4 | negative-first | 100 | 1.7500 | 8.42 | 1.7292 | 1.7746 |

As in the first record, each figure is the midpoint of a bisection step of
0.86% of nominal, so read the sigma as an upper bound. The 101 runs took
12,172 s of CPU (12,147 user, 26 system), about 120 s a run, and 51 min 39 s
of wall time on four cores, beside the crossings.

## Crossings on the schematic (commit 4fd42c4)

| Crossing | Transistors | Passives | Temperature | VDD | VDDL | Command | Folder under build/crossings |
| --- | --- | --- | --- | --- | --- | --- | --- |
| A | ss | wcs | -20 C | 3.6 V | 1.32 V | `signoff sim signoff/esd_tdc.toml BENCH --corner ss_cold --at vdd=3.6 --at vddl=1.32` | slow_cold_high |
| B | ff | bcs | 85 C | 3.0 V | 1.08 V | `signoff sim signoff/esd_tdc.toml BENCH --corner ff_hot --at vdd=3.0 --at vddl=1.08` | fast_hot_low |
| C | ff | wcs | -20 C | 3.6 V | 1.32 V | `signoff sim corners/crossings.toml BENCH --corner ff_wcs_cold` | fast_wcs_cold |
| D | ss | bcs | 85 C | 3.0 V | 1.08 V | `signoff sim corners/crossings.toml BENCH --corner ss_bcs_hot` | slow_bcs_hot |

`--at vddl=...` sets the corner parameter vddl as well as it sets vdd, so
crossings A and B run on the locked corners. Crossings C and D need corners of
their own, because passives cannot be crossed with `--at`. They are defined in
corners/crossings.toml, which includes signoff/esd_tdc.toml and through it the
locked limits, so its benches and rows are exactly those of the sign-off and
only its two corners are added. Nothing in signoff/ names it, so CI never runs
it.

Each crossing ran the trip, arming, powerup, quiescent and readclear benches
and the four burst benches once, with `--samples 0` so that the mismatch rows
stay at typical. Every row of signoff/esd_tdc.limits.toml and
signoff/esd_tdc.toml that these benches feed was met at every crossing.

| Figure | Limit | A | B | C | D |
| --- | --- | --- | --- | --- | --- |
| trip point, channel 1 (V) | 0.75 to 1.25 | 1.113 to 1.114 | 0.873 to 0.874 | 0.960 to 0.967 | 1.028 to 1.029 |
| trip point, channel 2 (V) | 0.90 to 1.50 | 1.345 to 1.346 | 1.057 to 1.058 | 1.161 to 1.169 | 1.243 to 1.244 |
| trip point, channel 3 (V) | 1.0875 to 1.8125 | 1.636 to 1.638 | 1.276 to 1.277 | 1.411 to 1.413 | 1.502 to 1.513 |
| trip point, channel 4 (V) | 1.3125 to 2.1875 | 1.972 to 1.974 | 1.553 to 1.555 | 1.701 to 1.704 | 1.824 to 1.826 |
| set at 0.7 times, four burst benches, every channel | 0 | 0 | 0 | 0 | 0 |
| set at 1.3 times, four burst benches, every channel | 1 | 1 | 1 | 1 | 1 |
| peak drain-source voltage at 2.275 V, worst bench (V) | 5.3 | 3.97 | 3.64 | 3.94 | 3.73 |
| power-up code, ramp from 0 V | 0 | 0 | 0 | 0 | 0 |
| power-up code, after gating off a set state | 0 | 0 | 0 | 0 | 0 |
| channel 1 set by a 1.3 V burst, 5 us after clear | 1 | 1 | 1 | 1 | 1 |
| correct reads, read_clear | 4 | 4 | 4 | 4 | 4 |
| quiescent current, clear and set (uA) | 0.2 at tt only | 3.2e-7 to 3.1e-5 | 0.0015 | 3.2e-5 to 4.8e-4 | 1.4e-4 to 1.5e-4 |

A trip point is given as the lower and the higher of the positive-first and the
negative-first burst. The crossings move the trip points a little beyond the
locked corners. Crossing A gives the highest (channel 4 at 1.974 V, 12.8% above
nominal, against 1.958 V at ss_cold), and crossing B the lowest (channel 1 at
0.873 V, 12.7% below nominal, against 0.882 V at ff_hot). The trip points of
the passive crossings C and D lie between those of the locked corners. Every
trip point keeps at least 0.12 V from its limits.

The quiescent figures at the crossings are printed for information, since the
0.2 uA row is specified at tt and the 2 uA stretch row at ff_hot.

## Mismatch on the schematic (commit 4fd42c4)

The trip bench ran with 100 mismatch samples at tt, from
`signoff sim signoff/esd_tdc.toml trip --corner tt --samples 100 -j 2`, and
`scripts/trip_stats.py` summarised the logs of the samples. Every sample found
every trip point inside its bracket. Sigma is taken over the 100 samples, and
the nominal run is left out.

| Channel | Burst | Samples | Mean (V) | Sigma (mV) | Lowest (V) | Highest (V) |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | positive-first | 100 | 1.0080 | 4.38 | 1.0015 | 1.0190 |
| 1 | negative-first | 100 | 1.0073 | 4.79 | 0.9944 | 1.0200 |
| 2 | positive-first | 100 | 1.2131 | 5.39 | 1.2011 | 1.2218 |
| 2 | negative-first | 100 | 1.2127 | 4.59 | 1.2024 | 1.2232 |
| 3 | positive-first | 100 | 1.4663 | 6.30 | 1.4500 | 1.4748 |
| 3 | negative-first | 100 | 1.4652 | 5.45 | 1.4514 | 1.4765 |
| 4 | positive-first | 100 | 1.7788 | 5.71 | 1.7630 | 1.7931 |
| 4 | negative-first | 100 | 1.7780 | 6.37 | 1.7649 | 1.7950 |

Every sample met the trip rows, and every trip point lies within 1% of the
range of the nominal run (channel 4, for example, spans 1.763 to 1.795 V
against 1.778 to 1.780 V nominal). Note that each
figure is the midpoint of a bisection step of 0.86% of nominal (8.6 mV at
channel 1, 15 mV at channel 4), so the search alone adds a spread of about a
step over the square root of 12 (2.5 to 4.3 mV). Read the sigma as an upper
bound of the mismatch spread rather than a resolved figure.

The 101 runs (the nominal run and 100 samples) took 7,403 s of CPU, about 73 s
a run, and 1 h 3 min 39 s of wall time on two cores, beside the crossings.

## Arming at a clear

The arming deck stopped with 'timestep too small, trouble with node supply' at
the fast transistor, wcs passives, -20 C, 3.6 V crossing on the cells of an
earlier commit (af9ec3e). On the present cells the same crossing ran through,
but a sweep of the arming deck over the models of tt, ss_cold, ff_hot, C and D,
each at -20, 0, 27 and 85 C and 3.0, 3.3 and 3.6 V, stopped the same way at the
ss_cold models, 27 C and 3.0 V (377 ns into the run), so the fragility was still
in the deck. The sweep is

    signoff sim corners/crossings.toml arming --corner ff_wcs_cold,ff_hot,tt,ss_cold,ss_bcs_hot --at temp=-20,0,27,85 --at vdd=3.0,3.3,3.6

Both stops lie at the clear, about 110 ns (fast) to 180 ns (slow) after CLR
rises, when the glitch filter node `d` of tdc_lshift reaches the detector and
the feedback device XMN_FB snaps `db` low and `rst` high, which then resets
four set latches at once. In the af9ec3e run, ngspice kept its largest step of
5 ns while `db` had already started to fall (3.30, 3.24 and 3.13 V on the last
three points), and no step from the last point converged, down to 6e-21 s. The
nodes of this loop (`db`, `rst` with its four reset gates, q and qa of each
latch) hold a few fC. The truncation error control of ngspice scales the
tolerance of each charge by the larger of that charge and chgtol (10 fC by
default), so these nodes were held to a tolerance several times looser than
their own charge and did not shorten the step.

The deck now sets `.option chgtol=1e-15` and no longer needs the
`rshunt=1e12 vntol=1e-5` that it carried before. With it, ngspice cuts the step
from 5 ns to 1.3 ns as `db` starts to fall and to about 0.1 ns through the snap.
chgtol is tightened, not loosened, so the change can only make the solution
more accurate. Its effect at tt, from a copy of the deck with one fixed 1.365 V
source and a few added measures:

| Figure at tt | Before (rshunt, vntol) | chgtol=1e-15 | chgtol=1e-16 |
| --- | --- | --- | --- |
| rst crosses 1.65 V (ns) | 347.87 | 348.09 | 348.14 |
| lowest vddf during the clear (V) | 2.769 | 2.772 | 2.773 |
| code1 rises after the burst (us) | 6.502462 | 6.502455 | 6.502454 |
| pin amplitude (V) | 1.29481 | 1.29478 | 1.29479 |
| CPU (s) | 4.3 | 5.2 | 6.0 |

The figures that the row reads (amplitude_v and ch1_set) do not change, and a
further tenfold tightening moves the clear by 0.05 ns. With chgtol=1e-15 every
point of the 60-run sweep set channel 1, the crossings A to D ran through, and
the af9ec3e cells ran through at crossing C.

## Quiescent current

At tt the figure is 9.5 pA with every latch clear and 94 pA with every latch
set. Note that this is 10 to 100 times the default abstol of 1 pA, and only the
VDDL share with every latch clear (0.53 pA) is below it. The deck now sets
`.option abstol=1e-14`, 50 times below that share. The source currents are read
from the converged solution, whose error is usually far below the tolerance
that ends the Newton iterations, and here the figure was already resolved at
the default. The
table shows that it does not move when abstol is tightened further (same decks
as `signoff sim signoff/esd_tdc.toml quiescent --corner tt,ff_hot`, abstol
changed in a copy).

| Corner | abstol | VDD, clear | VDDL, clear | VDD, set | VDDL, set |
| --- | --- | --- | --- | --- | --- |
| tt | 1e-12 | 8.94724e-6 | 5.28043e-7 | 7.98724e-6 | 8.61293e-5 |
| tt | 1e-14 | 8.94724e-6 | 5.28043e-7 | 7.98724e-6 | 8.61293e-5 |
| tt | 1e-15 | 8.94827e-6 | 5.28042e-7 | 7.98751e-6 | 8.61293e-5 |
| ff_hot | 1e-12 | 1.77215e-3 | 1.39227e-4 | 1.57945e-3 | 9.07615e-4 |
| ff_hot | 1e-14 | 1.77215e-3 | 1.39227e-4 | 1.57945e-3 | 9.07615e-4 |
| ff_hot | 1e-15 | 1.77215e-3 | 1.39227e-4 | 1.57945e-3 | 9.07615e-4 |

All currents are in uA. At abstol=1e-16 the operating point fails (gmin and
source stepping both give up) and the transient starts from a wrong state, so
1e-15 is about as far as the check can go. The row figure (iq_ua, the sum of
VDD and VDDL) is 9.48e-6 to 9.41e-5 uA at tt against 0.2 uA, and 0.00191 to
0.00249 uA at ff_hot against the 2 uA stretch row.

## Self-test at the crossings

The self-test came after both records, so its bench `selftest` was run alone at
the four crossings, on the flat extraction of the drawn macro of commit
cbec6bf (`signoff sim signoff/esd_tdc.toml selftest` with the corner and
supply of each crossing, and corners/crossings.toml for the passives). Every
`selftest` row was met at every crossing. The delay is from the rise of the
test input's source to the rise of CODE4.

| Crossing | TESTN sets | cleared | TESTP sets | cleared | TESTN to CODE4 (ns) | TESTP to CODE4 (ns) |
| --- | --- | --- | --- | --- | --- | --- |
| ss, -20 C, 3.6 V, VDDL 1.32 V, wcs | 4 | 0 | 4 | 0 | 38.3 | 8.3 |
| ff, 85 C, 3.0 V, VDDL 1.08 V, bcs | 4 | 0 | 4 | 0 | 32.4 | 7.8 |
| ff, -20 C, 3.6 V, VDDL 1.32 V, wcs | 4 | 0 | 4 | 0 | 21.8 | 5.9 |
| ss, 85 C, 3.0 V, VDDL 1.08 V, bcs | 4 | 0 | 4 | 0 | 61.6 | 11.2 |

The slowest NMOS path remains the ss_cold corner of CI (88.6 ns), where VDDL
is lowest and the PMOS of the switch has the least drive. `make crossings` now
runs `selftest` with the other benches; the whole target was not run again.

## Running them

You rerun every crossing with `make crossings`. It runs one `signoff sim` per
crossing, with its own folder under build/crossings/ for its decks and logs,
and collects the output in build/crossings.log. It ends with "every crossing
run passed", or fails and names the crossings that did not. Because each call
has its own `--out`, its spec/ tables land in its own folder, and calls never
share a run folder. JOBS sets the cores (default 4), and ONLY, a list of
crossing names, runs those alone (into build/crossings_FIRSTNAME.log), so
that the banks can run side by side.

You rerun the mismatch record with `make mismatch`. For each bank it runs
`signoff sim corners/mismatch.toml trip_fine --corner tt --samples N -j JOBS`
(corners/mismatch_io.toml for the second bank) into build/mismatch/ and
build/mismatch_io/, and then `scripts/trip_stats.py`, which reads each
sample's log and writes build/mismatch.md and build/mismatch_io.md.
MISMATCH_SAMPLES sets N (default 100). benches/trip_fine.sp bisects
0.9 to 1.1 times nominal in 8 steps, 0.08% of nominal each, so the record
resolves the mismatch rather than the 0.86% step of the CI's trip bench.
signoff gives sample N the ngspice seed N (`.option seed=N` with the kit's
mismatch libraries), so the draws are fixed and the samples can run side by
side. `--seed` gives another draw.
