# ESD transient-to-digital converter, IHP SG13G2

The converter records the largest rise of a supply (VDD minus VSS) during a
system-level ESD burst as a 4-bit thermometer code. One macro serves a
power-gated 3.3 V supply or a 1.8 V I/O supply, and two macros read through one
sequencer tell which domain was hit (see Second bank). Its four channels
trip at 1.0, 1.2, 1.45 and 1.75 V. Each channel compares the supply with copies
of VDD and VSS lagged by about 1 us through a capacitive divider, so a fast
burst sets it while a slow ramp of the supply does not. A set channel holds its
bit in a latch on a filtered rail until it is cleared. The code is read and
cleared from the 1.2 V domain through the sequencer tdc_seq. The analog part
draws only leakage, so it can stay powered in a power-gated domain.

You use it by watching `event_flag`, reading `code`, choosing a partial or a
full recovery from it, and then clearing it with the code that you read.

## Pins and ports

Analog macro esd_tdc (ip/esd_tdc.spice):

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| VDD | supply | 3.0 to 3.6 V power-gated, or 1.65 to 1.95 V as the I/O bank, ramp of 10 us or longer | monitored supply |
| VSS | ground | 0 V | monitored ground, shared with the 1.2 V domain |
| VDDL | supply | 1.08 to 1.32 V, always on | clear input, code outputs and power-on hold |
| CLR | input | VDDL | clears every channel, see the timing below |
| CODE1 to CODE4 | output | VDDL | latch states, CODE1 is the 1.0 V channel, low while VDD is off |
| TESTN | input | VDDL | high for 200 ns sets every channel through its NMOS path, see Self-test |
| TESTP | input | VDDL | high for 200 ns sets every channel through its PMOS path, see Self-test |

Sequencer tdc_seq (rtl/tdc_seq.sv), in the 1.2 V domain with a 50 MHz clock:

| Port | Direction | Width | Function |
| --- | --- | --- | --- |
| clk | input | 1 | sequencer clock, 50 MHz (20 ns) |
| rst_n | input | 1 | asynchronous reset, active low |
| code_raw | input | 4·BANKS | CODE1 to CODE4 of each macro, the first bank in the low four bits |
| clear_req | input | 1 | clear request, sampled on the rising edge of clk |
| clear_code | input | 4·BANKS | the code that the firmware read |
| clr | output | 1 | to CLR of every macro |
| code | output | 4·BANKS | synchronised code, each bank filled on its own |
| event_flag | output | 1 | code is not 0000 and no clear is running |
| busy | output | 1 | a clear or the arming wait after it is running |

| Parameter | Default | Function |
| --- | --- | --- |
| BANKS | 1 | macros read, 1 or 2; the flow builds 2 |
| CLEAR_CYCLES | 64 | clock cycles of clr high (1.28 us at 50 MHz) |
| ARM_CYCLES | 32 | clock cycles of busy after clr falls (0.64 us at 50 MHz) |

The code is passed through two flip-flops and filled below the highest channel
set, so a read never shows a gap such as 0101. A channel that sets reaches
`code` on the third rising edge of clk after it trips. The flag is named
`event_flag` because `event` is a SystemVerilog keyword.

## Read and clear

1. Wait for `event_flag` high. It rises three clock edges after the first
   channel sets.
2. Read `code` and choose the recovery (0001 to 1111 in rising severity).
3. Drive `clear_code` with the code that you read and hold `clear_req` high
   over one rising edge of clk.
4. If `busy` rises on that edge, the clear is running. Drop `clear_req` and
   wait until `busy` falls (96 cycles, 1.92 us). `event_flag` then shows any
   burst that arrived after the clear.
5. If `busy` stays low, the clear was refused because the code grew after
   your read. Go back to step 2.

The sequencer accepts a request only if `clear_code` equals both the present
code and the next one, so a larger burst between the read and the clear is
never erased unread. A burst that arrives from two clock edges before the
request until 20 ns after rst of the macro falls is cleared with the rest and
is lost. That window is about 1.35 us long with the default parameters.

| Timing | Value | Source |
| --- | --- | --- |
| CLR high in every bench that clears | 1.28 us (64 cycles) | rows `read_clear` and `arming`, every corner |
| shortest CLR that raises rst, 3.3 V bank | 191.4 / 191.4 / 206.7 ns | model bench, tt / ss_cold / ff_hot |
| CLR rise to rst rise, 3.3 V bank | 196.9 / 199.1 / 210.4 ns | model bench, tt / ss_cold / ff_hot |
| CLR fall to rst fall, 3.3 V bank | 7.1 / 9.9 / 5.9 ns | model bench, tt / ss_cold / ff_hot |
| shortest CLR that raises rst, and CLR rise to rst rise, 1.8 V bank | 432.5 and 448.0 ns | model bench, tt |
| channel 1 sets on a 1.3 V burst after rst falls | 5 us | row `arming`, every corner |
| channel bit to `code` | 3 rising edges of clk | sequencer |

The model bench figures of the first bank come from `make transfer` on commit
26ac622, and those of the second bank from the model bench of the CI run on
the same commit, on the flat extraction of the drawn macro. The filter's
limited current charges its node more slowly on a lower supply, so the second
bank needs a longer clear, which the sequencer's 1.28 us covers. The shifter's
figures there are taken from CLR at half VDDL to rst at half vddf. In that
bisection every shorter CLR pulse left rst low, so a glitch on CLR does not
clear the code. Widths between the shortest figure and 1.28 us were not run
through a whole clear, so drive CLR only from the sequencer.

## Self-test

The self-test lets the firmware check every channel in the field while VDD is
on. A high level on TESTN closes a switch in each channel that lifts the tap
yn of the NMOS sensing path to VDDL, so every NMOS path fires and sets its
latch. A high level on TESTP pulls the tap xp of every PMOS path to VSS in the
same way. Each input checks one sensing path of all four channels, with the
pull-downs, the latches, the code buffers and the sequencer's synchronisers
behind it. It does not check the trip points, because the switch drives the
sensing gate far past its switching drive whatever the channel's share.
Both inputs drive their switches through inverters of tdc_test on VDDL, so
the switches see the same drive on either supply and stay off while VDDL is
down. They do nothing while VDD is off.

Drive TESTN and TESTP from a register in the 1.2 V domain and hold both low
at all other times. tdc_seq has no test command in this version.

1. Read and clear any event first (see Read and clear), because a test
   overwrites the code.
2. Raise TESTN for 200 ns (ten cycles of the 50 MHz clock), then lower it.
3. Read `code` 0.5 us after TESTN rose. It must read 1111. A bit that stays 0
   marks a channel whose NMOS path, latch or buffer has failed.
4. Wait 5 us after TESTN fell, then clear with `clear_code` 1111. The tap
   returns to rest through the 500 kOhm lag, and while it still turns the
   sensing device on, a clear does not take, because the channel sets again
   when rst falls.
5. Once `busy` has fallen, read `code`. It must read 0000.
6. Repeat steps 2 to 5 with TESTP for the PMOS paths.

| Figure | Limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| codes set before any test pulse | 0 | 0 | 0 | 0 |
| codes set 0.5 us after TESTN rises | 4 | 4 | 4 | 4 |
| codes set after the clear 5 us after TESTN falls | 0 | 0 | 0 | 0 |
| codes set 0.5 us after TESTP rises | 4 | 4 | 4 | 4 |
| codes set after the clear 5 us after TESTP falls | 0 | 0 | 0 | 0 |
| TESTN rise to CODE4 rise, at half VDDL, 3.3 V bank (ns) | none | 51.5 | 141.2 | 25.5 |
| TESTP rise to CODE4 rise, at half VDDL, 3.3 V bank (ns) | none | 15.7 | 30.7 | 10.2 |
| TESTN and TESTP rise to CODE4 rise, 1.8 V bank (ns) | none | 55.3 and 19.5 | 146.4 and 37.5 | 28.3 and 12.7 |

The codes hold on both banks at their corners. These figures come from the
bench `selftest` of the CI run on commit 26ac622, on the flat extraction of
the drawn macro with the test inputs driven through kit buffers on VDDL. The
NMOS path is the slower one, because its switch lifts each 2 pF tap from VDDL
through two PMOS that have only VDDL across them. The slowest is ss_cold on
1.65 V (146.4 ns), and the slowest crossing of `make crossings` took 141.3 ns
(ss, -20 C, 2.25 V, VDDL 1.08 V). A test draws about 10 pC from VDDL to lift the four taps (four 2 pF
taps to 1.2 V, by calculation, not simulated). While both inputs are low the
driver draws only leakage, and the quiescent rows of the same run include it.

## Power-up

The macro needs no reset during the power-up of VDD. The power-on hold `por`
of the shifter, a VDDL inverter on the filtered rail vddf, holds every latch
clear until vddf passes about 1 V (0.962 V at tt from the model bench of `make transfer` on commit 26ac622), and
CODE1 to CODE4 stay low while VDD is off, because the code buffers run on
VDDL. A ramp from 0 V to the supply in 10 us, followed by 10 us of 100 mV
ripple at 100 MHz, leaves code 0000 at every corner (row `powerup_clear`),
also after a set state is gated off and powered again (row
`powerup_regated`). While por holds, a helper in each channel keeps the NMOS
path's output at vddf, and the PMOS path's bleeder sinks 0.9 to 2.2 uA through
a half driven from VDDL, so the lag of the ramp on a tap, up to about 0.4 V in
10 us, fires neither path. `make crossings` ramps each bank with wcs passives
at tt, ss and ff, at -20 and 85 C and at both ends of its supply, and every
ramp leaves 0000 (doc/corners.md).

Bring VDDL up before the 3.3 V bank's VDD, or read and clear once after VDDL
has risen. With VDDL held at 0 while VDD ramps in 10 us at 85 C with wcs
passives, neither por nor the helpers act, and channel 1 (tt, 3.6 V) or
channels 1 and 2 (ff, 3.0 and 3.6 V) power up set (supply_order in `make
crossings`). At the three corners of CI and at every other crossing the code
reads 0000 in that order too.

![Power-up at tt](powerup.png)

The waveform comes from benches/powerup_wave.sp at tt (`make plots`, commit
b999afb, channel 1 extracted and the rest schematic). It is the powerup
bench's ramp and ripple, with VDDL on from the start.

## Electrical characteristics

Corners are tt (3.3 V, VDDL 1.2 V, 27 C), ss_cold (3.0 V, VDDL 1.08 V, -20 C,
wcs passives) and ff_hot (3.6 V, VDDL 1.32 V, 85 C, bcs passives). A trip point
is the largest rise of VDD minus VSS at the pins, above its DC value, at which
the channel sets, for a damped sine of 250 MHz with a 20 ns decay on VDD
through 5 Ohm. The trip bench bisects it in 7 steps (0.86% of nominal each)
for a burst whose first peak rises and one whose first peak dips, and each cell
gives the lower and the higher of the two. Every bench runs on the flat
extraction of the drawn macro esd_tdc (Magic, capacitance only), in which the
eight leaves and the top-level wiring between them are extracted together.

| Figure | Limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| trip point, channel 1 (V) | 0.75 to 1.25 | 1.035 | 1.120 | 0.931 |
| trip point, channel 2 (V) | 0.90 to 1.50 | 1.230 to 1.240 | 1.332 | 1.106 to 1.116 |
| trip point, channel 3 (V) | 1.0875 to 1.8125 | 1.495 | 1.606 to 1.619 | 1.346 |
| trip point, channel 4 (V) | 1.3125 to 2.1875 | 1.787 | 1.936 | 1.607 to 1.622 |
| trip points under 10 mismatch samples, channels 1 to 4 (V) | as above | 1.034 to 1.043, 1.229 to 1.240, 1.483 to 1.495, 1.786 to 1.801 | not run | not run |
| channels set by a burst at 0.7 times nominal, four burst cases | none | none | none | none |
| channels set by a burst at 1.3 times nominal, four burst cases | every one | every one | every one | every one |
| code after a 10 us ramp of VDD and 10 us of ripple | 0000 | 0000 | 0000 | 0000 |
| code after a set state is gated off and VDD ramps again | 0000 | 0000 | 0000 | 0000 |
| code after VDD settles with VDDL at 0 and VDDL ramps | 0000 | 0000 | 0000 | 0000 |
| channel 1 after a 1.3 V burst 5 us after a clear | set | set | set | set |
| code after power-up, drawn macro alone (`signoff/esd_tdc_macro.toml`) | 0000 | 0000 | 0000 | 0000 |
| channel 1 after a 1.3 V burst 5 us after a clear, drawn macro alone (`signoff/esd_tdc_macro.toml`) | set | set | set | set |
| correct reads through the sequencer, bench `readclear` | 4 | 4 | 4 | 4 |
| correct reads of the code ladder, bench `ladder` | 20 at tt | 20 | not run | not run |
| quiescent current, every latch clear or set (uA) | 0.2 at tt, 2 at ff_hot (stretch) | 0.0148 to 0.0152 | not run | 0.781 to 0.817 |
| peak drain-source voltage, 2.275 V burst (V) | 5.3 | 4.24 | 3.95 | 4.55 |
| largest model trip error against the transistors (%) | 10 at tt | 0.80 | 1.10 | 0.91 |

Every figure in this table comes from the CI run (`.ci/run` on a clean clone
of commit 26ac622, `signoff run signoff/esd_tdc.toml` and, for the two rows
of the macro alone, `signoff/esd_tdc_macro.toml`) on the transistors of the
flat extraction of the drawn macro, except the model error at ss_cold and
ff_hot, which comes from the model bench in `make transfer` on the same
commit, since CI judges it at tt only. The ladder runs at tt only, and the
quiescent current at tt and ff_hot. signoff's table labels these rows "met on
the schematic", and its notes name the standard cells as simulated from their
SPICE netlists with no layout; the cell file of each deck holds the Magic
extraction of the drawn macro for the analog part. The 20-sample mismatch
record of `make mismatch` on commit e7db25b, bisected to 0.08% of nominal,
gives a sigma of 3.2 to 5.2 mV (doc/corners.md). It was made before the
power-up helpers were added and was not run again.

The model error is the largest of |model/transistor - 1| over the eight trip
points of the model bench, which runs rtl/esd_tdc_model.sv with the
parameters that it measures at the same corner and bisects the transistors'
trip points in the same run (doc/model.md).

### Trip point against temperature and supply

The curves of this section and the next two were run before channels 2 to 4
were drawn and every channel recentred on its extraction (commits b999afb and
f4bdd2b, channel 1 extracted and the rest schematic), when the trip points at
tt differed from those of the table above by up to 1.5%. Their shapes hold,
and their levels are those of that commit. `make plots` was not run again after the second
bank's changes to the channels, and no such curves exist yet for the second
bank.

![Trip point against temperature and supply at tt](trip_temperature_supply.png)

| Trip point at tt (V) | -20 C | 27 C | 85 C | 3.0 V | 3.6 V |
| --- | --- | --- | --- | --- | --- |
| channel 1 | 1.061 | 1.035 to 1.044 | 1.001 | 1.035 | 1.044 |
| channel 2 | 1.251 to 1.252 | 1.221 | 1.169 | 1.210 to 1.211 | 1.221 to 1.231 |
| channel 3 | 1.510 to 1.523 | 1.473 | 1.411 | 1.461 | 1.473 to 1.486 |
| channel 4 | 1.836 | 1.791 | 1.716 | 1.776 | 1.791 |

These are trip bench runs at tt (`make plots`, commit b999afb), with the
temperature or the supply moved alone. The trip point falls by about 6% from
-20 to 85 C, and moves by at most 1.7% (two bisection steps) over the supply
range.

### Trip point against burst shape

![Trip point against burst frequency and decay at tt](trip_shape.png)

| Trip point at tt (V), mean of both polarities | Channel 1 | Channel 2 | Channel 3 | Channel 4 |
| --- | --- | --- | --- | --- |
| 125 MHz, 20 ns decay | 0.961 | 1.126 | 1.366 | 1.649 |
| 250 MHz, 20 ns decay | 1.040 | 1.221 | 1.473 | 1.791 |
| 500 MHz, 20 ns decay | 1.086 | 1.276 | 1.540 | 1.869 |
| 250 MHz, 8 ns decay | 1.055 | 1.224 | 1.490 | 1.811 |
| 250 MHz, 50 ns decay | 0.992 | 1.159 | 1.405 | 1.701 |
| model, every shape above | 1.042 to 1.043 | 1.219 | 1.468 | 1.771 |

The transistor rows come from the trip decks of corners/shape.toml at tt, in
`make plots` on commit b999afb (the 50 ns row run again on commit f4bdd2b,
which reads it after 105 ns in place of 45 ns, with the same figures). The
model row comes from `scripts/plots.py model` with the tt parameters of
`make transfer` on commit f4bdd2b. A slower or longer first peak gives the sensing
inverter more time to switch, so the channel trips at a lower amplitude. The
model holds one switching drive, taken at 250 MHz, so its line is flat. It
reads channel 1 8.5% high at 125 MHz, and 3.9% low at 500 MHz. Use the model
at the 250 MHz burst, and the transistor rows for other burst shapes.

### Code against amplitude

![Model code against amplitude at three corners](transfer.png)

| Model code steps (V at the pins) | 0001 | 0011 | 0111 | 1111 |
| --- | --- | --- | --- | --- |
| tt, 3.3 V | 1.04 | 1.23 to 1.24 | 1.49 | 1.78 |
| ss_cold, 3.0 V | 1.12 | 1.33 | 1.60 to 1.61 | 1.92 |
| ff_hot, 3.6 V | 0.94 | 1.12 | 1.34 to 1.35 | 1.61 |

The table gives the model's steps in 10 mV steps from 0.5 to 2.5 V of each
polarity (`make transfer`, commit 26ac622), with the parameters that the model
bench measured at each corner on the flat macro; where the polarities differ,
the cell gives both. The curves were drawn from the run on commit f4bdd2b,
before the channels were drawn and recentred, and `make plots` was not run
again, so their levels are those of that commit and not the table's. Both
polarities step at the same amplitudes, so the dashed lines lie under the
solid ones. The same run checked the model against
the transistors at tt at 0.9, 1.1, 1.6 and 2.26 V of each polarity, and every
code agreed (doc/model.md).

### Quiescent current

![Quiescent current against temperature](quiescent.png)

| Quiescent current (uA), clock stopped | -20 C | 27 C | 85 C |
| --- | --- | --- | --- |
| tt, every latch clear | 0.0055 | 0.0147 | 0.117 |
| tt, every latch set | 0.0056 | 0.0152 | 0.122 |
| ff_hot, 3.6 V, every latch clear / set | | | 0.780 / 0.815 |

The quiescent bench holds the whole IP as transistors, the sequencer included
as the kit's standard cells synthesised at build time, with the clock stopped
(`make plots`, commit b999afb). The analog part draws 8.8 pA at tt and 1.8 nA
at ff_hot from VDD, and the rest flows from VDDL, almost all of it the
sequencer's leakage.

## Integration

- Place the macro's VSS on the same ground as the 1.2 V logic, since CLR and
  CODE1 to CODE4 are referred to VSS. A burst on VSS is measured against the
  lagged VSS, as one on VDD is.
- The chip's rail clamp must keep VDD minus VSS below 6 V. The largest burst in
  the benches, 2.275 V on 3.6 V, stays under that.
- The thresholds are not trimmed. Over the three corners they stay within 25%
  of nominal, and the 10 mismatch samples of CI at tt lie within two bisection
  steps of each other.
- In the 2.275 V burst on 3.6 V, no device sees more than 4.55 V from drain
  to source (the self-test switch XMTP of channel 4, whose drain xp rises with VDD at ff_hot). The gate oxide sees more: the PMOS
  cascode of channel 1 (XMPC, gate on VSS) reaches 5.79 V from gate to
  source at ff_hot. These figures come from the burst benches of the CI run
  on commit 26ac622, on the extracted macro.
  Every 3.3 V gate on the chip sees the same rail peak, which the rail clamp
  bounds.
- Route CODE1 to CODE4 into the sequencer's synchronising flip-flops only,
  because they change at any time during a burst.
- The sequencer closes timing in the kit's stock OpenROAD flow at 50 MHz with
  a 5% derate, on the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C)
  libraries, built at BANKS = 2. The CI run on commit 26ac622 gave a setup
  slack of 14.34 ns (slow) and 15.32 ns (fast), a hold slack of
  0.267 ns (slow) and 0.112 ns (fast), and no routing violation. Its bench
  `logic` runs it around the model in Icarus at BANKS = 1 and 2 with
  0 failures in 397 checks, and its reset test leaves no unknown output
  at either width.

## Second bank

A display driver takes disturbances through its interface onto its I/O
supply as well as onto the 3.3 V supply. A second macro esd_tdc, with its VDD
pin on the I/O supply VDDIO, records them on the same scale, and one sequencer
at BANKS = 2 reads both, so the firmware knows which domain was hit.

Connect the two macros as follows:

| Pin | First bank | Second bank |
| --- | --- | --- |
| VDD | the 3.3 V supply | VDDIO |
| VSS | the common ground | the common ground |
| VDDL | the 1.2 V supply | the 1.2 V supply |
| CLR | clr of tdc_seq | clr of tdc_seq |
| TESTN, TESTP | the test register | the same test register |
| CODE1 to CODE4 | code_raw[0] to code_raw[3] | code_raw[4] to code_raw[7] |

The read and clear is the one above with 8 bits. `code` shows each bank
filled on its own (the first bank in the low four bits), `event_flag` rises
while either bank is set, and a clear is accepted only if all 8 bits of
`clear_code` equal the present and the next code. One clr clears both banks.

| Supply of the bank | Status |
| --- | --- |
| 3.0 to 3.6 V | signed off, every row at tt, ss_cold and ff_hot (signoff/esd_tdc.toml) |
| 1.65 to 1.95 V | signed off, every row at its own corners (signoff/esd_tdc_io.toml) |
| 2.25 to 2.75 V | run once at its crossings (`make crossings`), not signed off |

The second bank's corners are tt (1.8 V, VDDL 1.2 V, 27 C), ss_cold (1.65 V,
VDDL 1.08 V, -20 C, wcs passives) and ff_hot (1.95 V, VDDL 1.32 V, 85 C, bcs
passives), with the first bank's supply at 3.3, 3.0 and 3.6 V in the bench
that runs both banks.

| Figure, second bank | Limit | tt, 1.8 V | ss_cold, 1.65 V | ff_hot, 1.95 V |
| --- | --- | --- | --- | --- |
| trip point, channel 1 (V) | 0.75 to 1.25 | 0.991 to 0.992 | 1.077 | 0.879 to 0.880 |
| trip point, channel 2 (V) | 0.90 to 1.50 | 1.178 to 1.179 | 1.281 | 1.043 to 1.044 |
| trip point, channel 3 (V) | 1.0875 to 1.8125 | 1.410 to 1.422 | 1.545 to 1.546 | 1.259 to 1.260 |
| trip point, channel 4 (V) | 1.3125 to 2.1875 | 1.700 | 1.849 to 1.850 | 1.504 |
| trip points under 10 mismatch samples, channels 1 to 4 (V) | as above | 0.991 to 0.992, 1.168 to 1.179, 1.409 to 1.422, 1.684 to 1.700 | not run | not run |
| channels set by a burst at 0.7 times nominal, four burst cases | none | none | none | none |
| channels set by a burst at 1.3 times nominal, four burst cases | every one | every one | every one | every one |
| code after a 10 us ramp and 10 us of ripple, fresh and regated | 0000 | 0000 | 0000 | 0000 |
| code after VDDIO settles with VDDL at 0 and VDDL ramps | 0000 | 0000 | 0000 | 0000 |
| channel 1 after a 1.3 V burst 5 us after a clear | set | set | set | set |
| codes set by TESTN and by TESTP, and left after each clear | 4, 4, 0, 0 | 4, 4, 0, 0 | 4, 4, 0, 0 | 4, 4, 0, 0 |
| quiescent current, every latch clear or set (uA) | 0.2 at tt, 2 at ff_hot (stretch) | 0.0148 to 0.0152 | not run | 0.780 to 0.816 |
| peak drain-source voltage, 2.275 V burst (V) | 5.3 | 3.20 | 3.20 | 3.21 |
| lowest VDDIO in a negative-first 2.275 V burst (V) | above -0.7 by the chip's clamp | -0.72 | -0.88 | -0.57 |
| 8-bit reads of both banks through the sequencer | 5 at tt | 5 | not judged | not judged |
| I/O bank bits set by 2.275 V on VDD alone | 0 | 0 | 0 | 0 |
| first bank bits set by 2.275 V on VDDIO alone | 0 | 0 | 0 | 0 |
| largest model trip error against the transistors (%) | 10 at tt | 1.02 | not run | not run |

These figures come from `signoff run signoff/esd_tdc_io.toml` in the CI run on
commit 26ac622, on the flat extraction of the drawn macro. The reads through
the sequencer (bench `banks`) follow a read after power-up, a 1.1 V burst on
VDDIO alone, a 1.6 V burst on VDD alone, a 1.32 V burst on VSS and a 2.275 V
burst on VDDIO, each read as 8 bits and cleared, with both macros on their own
supplies through 5 Ohm and the common VSS return through 5 Ohm. They are exact
only at tt, where every trip point lies between the bursts' amplitudes.

The I/O bank's supply and VDDL may come up in either order, also with wcs
passives at 85 C (`make crossings`). With the bank's supply settled and VDDL
still at 0, neither test bus can turn on and the clear shifter rests idle, so
the code reads 0000 once VDDL has ramped (rows `supply_order` and
`supply_order_mismatch`, both banks). For the 3.3 V bank see Power-up.

A negative-first burst of 2.275 V takes VDDIO below VSS by up to 0.88 V at
ss_cold on 1.65 V (burst_vdd_neg of the CI run on commit 26ac622, extracted), which forward biases every n-well on VDDIO into the
substrate. The chip's reverse clamp on VDDIO must hold it above VSS minus
0.7 V. The burst benches add the n-well to substrate diodes of the macro's
VDD pin and print the lowest pin voltage and the current through them while
the pin is below VSS.

Two banks take two macros, 2 by 38,437 um2 (76,874 um2), and the sequencer at
BANKS = 2.

## Layout

![Layout of the macro esd_tdc](esd_tdc_layout.png)

The macro esd_tdc is drawn by layout/esd_tdc.py, which reads the GDS of the
eight leaves and places them as cell instances: the four channels in a row,
1 to 4 from the left, the shifter, the test driver and the rail in a column at
the right end, and the four code buffers along the bottom edge, each under its
channel. The top-level wiring is drawn by the script, with no router: VDD and
VSS straps on Metal5, TopMetal1 and TopMetal2 with vias into every leaf's
rail, vddf and the rst and por trees on Metal3 tracks in the bottom strip (rst
runs 409.5 um and por 380.0 um from the shifter to each channel, the same for
all four within 0.01 um, as layout/esd_tdc.py computes and checks), the tn and
tp buses on Metal3 beside the VDDL rail, q1 to q4 straight down to their
buffers on Metal4, and a ptap1 row along the bottom edge. `make layout` writes build/gds/esd_tdc.gds and its LEF.

| Figure | Value | Source |
| --- | --- | --- |
| size (um) | 411.75 by 93.35 | LEF, `make layout` |
| area (um2) | 38,437 | signoff/esd_tdc_macro.toml, CI run on commit 2d1d0fb |
| extracted wiring, whole macro with its leaves (fF) | 1,312 | pex of the same run |
| DRC markers | 0 | drc of the same run |
| LU.b, largest distance from N+ or P+ to a tie (um) | 4.9 | `make rules` in the same run |
| LVS | 170 devices and 10 ports match | lvs of the same run |

Top-level wire loads by net, from `make wire-loads` on the layout of commit
1a8e6e9 (the flat extraction of the macro less each leaf's own extraction of
the pins on that net, capacitance only; wire resistance is not extracted).
The channels changed only inside their outline after that commit. The
benches that run one drawn leaf with the rest of the IP from its schematic
put these loads on the schematic top (benches/top_wires.inc), and each
channel's board a quarter of each bus (benches/ch_burst.inc).

| Net | Extracted macro (fF) | Leaves' own (fF) | Top-level wiring (fF) |
| --- | --- | --- | --- |
| vddf | 216.9 | 136.9 | 80.0 |
| rst | 152.4 | 18.1 | 134.3 |
| por | 164.4 | 21.7 | 142.7 |
| tn | 112.2 | 20.4 | 91.9 |
| tp | 124.4 | 49.0 | 75.5 |
| CLR | 10.7 | 8.0 | 2.8 |
| TESTN, TESTP | 5.6, 5.7 | 1.2, 1.2 | 4.5, 4.5 |
| q1 to q4 | 13.7 to 13.8 | 10.6 | 3.1 to 3.2 |
| CODE1 to CODE4 | 0.9 | 0.4 | 0.5 |

The area is 28% over the 30,000 um2 budget, and two banks take twice it. The
eight leaves alone take about 26,754 um2, almost all of it MIM. The
self-test added 1,419 um2, mostly the wider channel pitch that its three
entries a channel need. A smaller macro needs more compact channels.

Pins, in the LEF's coordinates with the origin at the lower-left corner:

| Pin | Edge | Metal | Position (um) | Width (um) |
| --- | --- | --- | --- | --- |
| VDD | top, the whole length, reaching the left and right edges | TopMetal2 | y 89.52 to 93.32 | 3.80 |
| VSS | bottom, the whole length, reaching the left and right edges | TopMetal2 | y 0.50 to 11.50 | 11.00 |
| CODE1 | bottom | Metal2 | x 20.205 to 20.505 | 0.30 |
| CODE2 | bottom | Metal2 | x 106.205 to 106.505 | 0.30 |
| CODE3 | bottom | Metal2 | x 192.205 to 192.505 | 0.30 |
| CODE4 | bottom | Metal2 | x 278.205 to 278.505 | 0.30 |
| VDDL | bottom | Metal4 | x 353.12 to 353.72 | 0.60 |
| TESTN | bottom | Metal4 | x 368.92 to 369.22 | 0.30 |
| CLR | bottom | Metal4 | x 370.27 to 370.57 | 0.30 |
| TESTP | bottom | Metal4 | x 371.62 to 371.92 | 0.30 |

Views delivered:

| View | File | Made by |
| --- | --- | --- |
| schematic netlists | ip/esd_tdc.spice and the eight leaves in ip/ | hand-written |
| layout | build/gds/esd_tdc.gds and the leaves' GDS | `make layout`, from layout/*.py (not committed) |
| abstract | lef/esd_tdc.lef | layout/write_lef.py from the GDS (`make lef`), checked against a fresh build in every CI run |
| extracted netlist | build/extracted/esd_tdc.spice, flat, capacitance only | `signoff extract signoff/esd_tdc_macro.toml esd_tdc` |
| real-number model | rtl/esd_tdc_model.sv | hand-written, doc/model.md |
| sequencer | rtl/tdc_seq.sv | hand-written, synthesised at build time |

Integration notes:

- Strap VDD and VSS to the chip's rails along the whole top and bottom edge on
  TopMetal2, at least as wide as the pins (3.8 um for VDD, 11 um for VSS),
  with no narrow neck on the way to the rail clamp. The channels compare VDD
  minus VSS at the pins with its lagged copies, so a drop on the straps during
  a burst is read as a smaller rise.
- Route no signal over the channels (x 4.0 to 343.95 um, y 13.5 to 89.35 um) on any
  metal. Their divider capacitors are MIM plates on Metal5 and TopMetal1, and
  the tap nodes of each divider (yn and xp, 500 kOhm to their rail) take any
  charge that a crossing line couples in, which moves the trip point. The LEF
  obstructs only the drawn shapes and leaves TopMetal2 free over the channels,
  so add a routing blockage there; the chip's own VDD or VSS may cross on
  TopMetal2.
- VDDL is the always-on 1.2 V supply. It also feeds the self-test switch of
  every channel, which draws about 10 pC from it in a TESTN pulse (by
  calculation). Connect it,
  CLR, TESTN, TESTP and CODE1 to CODE4 at the bottom edge, where the logic
  sits: CODE1 to CODE4 on Metal2 below each channel, and VDDL, TESTN, CLR and
  TESTP on Metal4 below the shifter. CLR comes from the sequencer's clr
  output, TESTN and TESTP from a register that holds them low except during a
  test, and CODE1 to CODE4 go to the sequencer's synchronising flip-flops
  only.

### Analog leaves

![Drawn leaves](leaves_layout.png)

Every analog leaf is drawn from the kit's PCells by a short script
(layout/tdc_ch.py for the four channels, layout/tdc_rail.py, tdc_lshift.py,
tdc_obuf.py and tdc_test.py), passes the kit's DRC and LVS in its own
configuration, and is simulated from its extraction in every bench. The
figures come from the CI run on commit 2d1d0fb, each leaf's own
configuration.

| Leaf | Size (um) | Area (um2) | Extracted wiring (fF) |
| --- | --- | --- | --- |
| tdc_ch1 | 80.41 by 75.85 | 6,099 | 171.8 |
| tdc_ch2 | 80.06 by 74.63 | 5,975 | 177.7 |
| tdc_ch3 | 81.52 by 74.63 | 6,084 | 179.1 |
| tdc_ch4 | 81.95 by 74.63 | 6,116 | 180.1 |
| tdc_rail | 31.46 by 28.63 | 901 | 10.3 |
| tdc_lshift | 65.83 by 20.26 | 1,334 | 68.8 |
| tdc_obuf | 5.48 by 7.57 | 41 | 2.0 |
| tdc_test | 8.36 by 9.53 | 80 | 5.3 |

Each channel was recentred on its extraction before the power-up helpers
were added. With them, the first bank's trip points at tt lie 2.1 to 3.5%
above nominal in the CI run on commit 26ac622.

![Layout of channel 1](tdc_ch1_layout.png)
