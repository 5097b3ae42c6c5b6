* Behavioural stand-in of esd_tdc with known trip points

* Each channel latches its code high once VDD rises trip_k above its lagged copy.
* The test sets .param trip1 to trip4 and clamp.
.subckt esd_tdc VDD VSS VDDL CLR CODE1 CODE2 CODE3 CODE4 TESTN TESTP
Cpins VDD VSS 10p
Rlag VDD vddf 1meg
Clag vddf VSS 1n
Rrst rst VSS 1meg
Rpor por VSS 1meg
Rclr CLR VSS 1meg
Rtestn TESTN VSS 1meg
Rtestp TESTP VSS 1meg
Rtn tn VSS 1meg
Rtp tp VSS 1meg
Xch1 VDD vddf VSS VDDL CODE1 q1 standin_channel threshold={trip1}
Xch2 VDD vddf VSS VDDL CODE2 q2 standin_channel threshold={trip2}
Xch3 VDD vddf VSS VDDL CODE3 q3 standin_channel threshold={trip3}
Xch4 VDD vddf VSS VDDL CODE4 q4 standin_channel threshold={trip4}

* Diode clamp at the pins, off unless the test lowers .param clamp
Dclamp VDD clamp_top clamp_diode
Vclamp clamp_top VSS {vdd + clamp}
.model clamp_diode d is=1e-12 n=0.05

* Two MOS for the drain-source probes, one across the pins and one across half of them
XMfull VDD VSS VSS VSS sg13_hv_nmos w=1u l=0.45u
Rtop VDD half 1meg
Ctop VDD half 1p
Rbottom half VSS 1meg
Cbottom half VSS 1p
XMhalf half VSS VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends esd_tdc

* The switch turns on at the threshold and off only below -10 V, so it holds.
.subckt standin_channel vdd vddf vss vddl code q threshold=1
Erise rise vss vdd vddf 1
Sset vddl code rise vss latch
.model latch sw vt={(threshold - 10) / 2} vh={(threshold + 10) / 2} ron=100 roff=1e12
Rcode code vss 1meg
Rq q vss 1meg
Rqa qa vss 1meg
Rtm tm vss 1meg
.ends standin_channel
