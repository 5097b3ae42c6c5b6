# Real-number model and its bench

The model (rtl/esd_tdc_model.sv) gives each channel two lagged copies of VDD minus VSS, one for each sensing path. A path fires when its share of the rise above its lag exceeds its switching drive, s·(v − L) > V_on, and the channel then holds its bit until rst. rst follows CLR through the glitch filter of the shifter, and every bit is held low while the filtered rail is below the power-on level. The parameters are read from a file given with `+model_params=FILE`, one `name value` line each.

## Model bench

The command bench `model` (benches/model.py) measures every parameter on the transistors at the corner that signoff gives it, with channel 1 from its extracted layout. It writes its decks, logs and model_params.txt into its own run folder and runs at most three ngspice processes at once.

| Parameter | Unit | Block run |
| --- | --- | --- |
| s_n1 to s_n4, s_p1 to s_p4 | | a 20 mV step of VDD with a 50 ps edge on the whole IP at rest, with yn and VDD minus xp extrapolated back to the edge |
| tau_n1 to tau_n4, tau_p1 to tau_p4 | ns | the decay of the same responses, fitted from 5 ns to 1 us |
| tau_rail | ns | the decay of VDD minus vddf after the same step |
| von_n1 to von_n4, von_p1 to von_p4 | V | 8 bisection steps of the peak gate drive of the benches' burst (250 MHz, 20 ns decay, first peak up), with the other path's gate held at its rail |
| clear_delay, release_delay | ns | one 1 us clear through a kit buffer, from CLR at half VDDL to rst at half vddf |
| clear_min | ns | 7 bisection steps of the width of CLR that still raises rst |
| v_por | V | vddf at which por falls on a 10 us ramp of vddf alone |

For V_on, a SIN source is placed on the flattened inner net (for example `xnmos.xch2.yn`). ngspice joins a top-level node of that name to the net inside the instance, which the bench relies on. A source that did not reach the gate would leave every step clear, and the bisection would then fail as out of bracket. The source is stimulus on the gate, and nothing stands between the blocks.

The bench then bisects the trip points of the transistors in its own deck (four copies of the IP on the board network, 7 steps of each polarity, as in the trip bench) and those of the model in Icarus (benches/model_trip.sv, 14 steps, the same burst sampled every 20 ps). It prints every parameter, the 16 trip points and `trip_error_pct`, the largest of the eight |model/transistor − 1|. Any failed simulation, error line or missing trial makes it exit non-zero.

## Results

The first bank's figures come from `make transfer` on commit 26ac622, which
runs the model bench at each corner on the flat extraction of the drawn
macro. The second bank's come from the model bench of signoff/esd_tdc_io.toml
in the CI run on the same commit, at its tt (1.8 V) alone.

| Parameter | tt, 3.3 V | ss_cold, 3.0 V | ff_hot, 3.6 V | tt, 1.8 V |
| --- | --- | --- | --- | --- |
| s_n1, s_n2, s_n3, s_n4 | 0.884, 0.744, 0.618, 0.515 | 0.885, 0.746, 0.619, 0.516 | 0.882, 0.743, 0.616, 0.514 | 0.884, 0.744, 0.618, 0.515 |
| s_p1, s_p2, s_p3, s_p4 | 0.983, 0.845, 0.701, 0.585 | 0.984, 0.846, 0.702, 0.585 | 0.982, 0.844, 0.701, 0.585 | 0.983, 0.845, 0.701, 0.585 |
| von_n, every channel (V) | 0.916 | 0.990 | 0.826 | 0.870 |
| von_p, every channel (V) | 1.076 | 1.174 | 0.967 | 1.022 |
| tau_n (ns) | 1027 to 1029 | 1568 to 1572 | 607 to 608 | 1027 to 1030 |
| tau_p (ns) | 980 to 1012 | 1496 to 1544 | 580 to 599 | 980 to 1012 |
| tau_rail (ns) | 191 | 281 | 121 | 192 |
| v_por (V) | 0.962 | 0.937 | 0.990 | 0.954 |
| clear_delay, clear_min, release_delay (ns) | 196.9, 191.4, 7.1 | 199.1, 191.4, 9.9 | 210.4, 206.7, 5.9 | 448.0, 432.5, 18.3 |
| trip_error_pct | 0.80 | 1.10 | 0.91 | 1.02 |

The locked rows judge tt only, on each bank. V_on is now one figure for every
channel, since the bench bisects it on the isolated sensing path with the
channels' shared devices. The PMOS path's V_on lies 17.5% above the NMOS
path's on both banks, and with its shares it trips 3.4 to 5.6% above the NMOS
path (doc/failures.md, sections Second bank and Power-up with slow passives
and hot transistors).

| Trip point at tt, 3.3 V (V) | Channel 1 | Channel 2 | Channel 3 | Channel 4 |
| --- | --- | --- | --- | --- |
| model, first peak up | 1.037 | 1.232 | 1.484 | 1.779 |
| transistors, first peak up | 1.035 | 1.230 | 1.496 | 1.788 |
| model, first peak down | 1.036 | 1.230 | 1.482 | 1.777 |
| transistors, first peak down | 1.037 | 1.232 | 1.486 | 1.790 |

The transistor bisection resolves 0.86% of nominal, so about half of each difference is its own step.

## Transfer curve

`make transfer` runs the model bench at tt, ss_cold and ff_hot, then the model alone (scripts/model_transfer.sv, on the model copies and burst of benches/model_trip.sv) from 0.5 to 2.5 V in 10 mV steps of each polarity, and writes build/transfer/transfer_CORNER.csv. The code steps up at these amplitudes (commit 26ac622), where a cell gives two, for the first peak up and down:

| Corner | 0001 | 0011 | 0111 | 1111 |
| --- | --- | --- | --- | --- |
| tt | 1.04 V | 1.24 and 1.23 V | 1.49 V | 1.78 V |
| ss_cold | 1.12 V | 1.33 V | 1.61 and 1.60 V | 1.92 V |
| ff_hot | 0.94 V | 1.12 V | 1.35 and 1.34 V | 1.61 V |

It then runs benches/transfer_check.sp at tt (corners/transfer.toml) at 0.9, 1.1, 1.6 and 2.275 V of each polarity, runs the model at the amplitudes that reached the pins, and fails if a bit differs more than 10% away from that channel's transistor trip point. Every code agreed:

| Burst | Amplitude (V) | Transistors | Model |
| --- | --- | --- | --- |
| first peak up | 0.899 | 0000 | 0000 |
| first peak up | 1.097 | 0001 | 0001 |
| first peak up | 1.590 | 0111 | 0111 |
| first peak up | 2.259 | 1111 | 1111 |
| first peak down | 0.900 | 0000 | 0000 |
| first peak down | 1.099 | 0001 | 0001 |
| first peak down | 1.592 | 0111 | 0111 |
| first peak down | 2.262 | 1111 | 1111 |

## Self-test

The inputs testn and testp stand for TESTN and TESTP. Both default to low, and every bench that uses the model ties them to 1'b0, so its figures stay as they were. While testn is high and the filtered rail is above the power-on level, the model holds the NMOS drive of every channel at VDDL, which is the parameter `vddl` (1.2 V unless your parameter file sets it; the model bench does not measure it). When testn falls, or the rail drops below the power-on level, that drive decays as vddl·exp(−(t − t_release)/tau_n) and adds to the divider's share s_n·(v − L). testp works the same way on the PMOS path, with VDD minus VSS in place of VDDL and tau_p in place of tau_n. A bit sets whenever its drive exceeds V_on and rst is low, and the model checks this at each sample of the supply, at each edge of a test input and when rst falls. So a clear whose rst falls before the drive has decayed below V_on does not take, and the bit sets again. With the default parameters and VDD at 3.3 V, the drive falls below V_on about 0.32 us after the pulse for the NMOS path and about 1.33 us after it for the PMOS path. A test input that arrives while the rail is below the power-on level sets nothing.

These terms were checked only against the equations above, by tests/tb_model_selftest.sv (run from tests/test_model_selftest.py), with the default parameters. They were not fitted to the transistors. The model sets the bits as soon as the test input rises, while in benches/selftest.sp CODE4 rises 19.5 to 88.6 ns after TESTN and 6.1 to 11.0 ns after TESTP over the three corners (CI run on commit 5cfe17b, flat extraction of the drawn macro).

## Limits of the model

V_on is fixed, so the model's trip point is flat against burst shape. `scripts/plots.py model` bisects the model with the tt parameters of `make transfer` on commit f4bdd2b at nine frequencies from 125 to 500 MHz and nine decays from 8 to 50 ns, and every point stays within 0.04% of the 250 MHz figure. The transistors move (trip decks of corners/shape.toml at tt, `make plots` on commit b999afb, the 50 ns row run again on commit f4bdd2b with a read after 105 ns and the same figures, mean of both polarities):

| Burst | Channel 1 | Channel 2 | Channel 3 | Channel 4 | Model, channel 1 |
| --- | --- | --- | --- | --- | --- |
| 125 MHz, 20 ns decay | 0.961 | 1.126 | 1.366 | 1.649 | 1.042 |
| 250 MHz, 20 ns decay | 1.040 | 1.221 | 1.473 | 1.791 | 1.043 |
| 500 MHz, 20 ns decay | 1.086 | 1.276 | 1.540 | 1.869 | 1.043 |
| 250 MHz, 8 ns decay | 1.055 | 1.224 | 1.490 | 1.811 | 1.043 |
| 250 MHz, 50 ns decay | 0.992 | 1.159 | 1.405 | 1.701 | 1.043 |

A slower or longer first peak gives the sensing inverter more time to move nout, so it fires at a lower drive. The model does not hold nout as a charge node, and at 125 MHz it reads 8.5% above the transistors. The model also ignores the ripple of vddf and the burst's effect on the source of the sensing PMOS, which the isolated V_on run holds at DC.
