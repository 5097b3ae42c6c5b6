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

**PMOS path could not decide channel 1.** After cascoding, the PMOS path
fired at a gate drive near 0.99 V and the NMOS path near 0.91 V at tt
(exploratory, share 0.75), so channel 1 would have needed a PMOS share of
0.99. Fix: the NMOS path decides every channel and the PMOS path is placed
about 5% above it as a backup. The NMOS path spreads by +8.5% and -10.4%
over the corners against +6.8% and -7.7% for the PMOS path, which the trip
rows still absorb.
