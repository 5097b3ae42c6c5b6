* Behavioural stand-in of tdc_ch1 with a known trip point

* q latches to vddf once VDD rises trip1 above its lagged copy.
* The test sets .param trip1 and clamp.
.subckt tdc_ch1 vdd vddf vss rst por q vddl tn tp
Rlag vdd lag 1meg
Clag lag vss 1n
Erise rise vss vdd lag 1
Sset vddf q rise vss latch
.model latch sw vt={(trip1 - 10) / 2} vh={(trip1 + 10) / 2} ron=100 roff=1e12
Rq q vss 1meg
Rqa qa vss 1meg
Rtn tn vss 1meg
Rtp tp vss 1meg

* Diode clamp at the pins, off unless the test lowers .param clamp
Dclamp vdd clamp_top clamp_diode
Vclamp clamp_top vss {vdd + clamp}
.model clamp_diode d is=1e-12 n=0.05
.ends tdc_ch1
