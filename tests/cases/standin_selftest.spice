* Behavioural stand-in of esd_tdc for the self-test bench

* Each test input reaches its hold node after a known delay through a matched line. The
* hold node follows the input within about 0.1 ns and decays with a known time constant
* once the input falls. A channel sets while its path's hold node is above 0.5 V, and a
* clear empties it only while no path holds it set.
* The test sets .param delay_n, delay_p, hold_n, hold_p, spurious and n1 to n4, p1 to p4
* (1 where the channel's path works, 0 where it is broken).
.subckt esd_tdc VDD VSS VDDL CLR CODE1 CODE2 CODE3 CODE4 TESTN TESTP
Rlag VDD vddf 1meg
Clag vddf VSS 1n
Rrst rst VSS 1meg
Rpor por VSS 1meg
Rclr CLR VSS 1meg

* delayed test inputs
Entest ntest_source VSS TESTN VSS 2
Rntest_source ntest_source ntest_line 50
Tntest ntest_line VSS ntest VSS Z0=50 TD={delay_n}
Rntest_load ntest VSS 50
Eptest ptest_source VSS TESTP VSS 2
Rptest_source ptest_source ptest_line 50
Tptest ptest_line VSS ptest VSS Z0=50 TD={delay_p}
Rptest_load ptest VSS 50

* hold nodes
Bnhold VSS nhold I = v(ntest, VSS) > 0.5 * v(VDDL, VSS) ? 10m * (1 - v(nhold, VSS)) : 0
Cnhold nhold VSS 1p
Rnhold nhold VSS {hold_n / 1p}
Bphold VSS phold I = v(ptest, VSS) > 0.5 * v(VDDL, VSS) ? 10m * (1 - v(phold, VSS)) : 0
Cphold phold VSS 1p
Rphold phold VSS {hold_p / 1p}

* channel states on q1 to q4, which the bench starts at 0
Bq1 VSS q1 I = (n1 * v(nhold, VSS) > 0.5 || p1 * v(phold, VSS) > 0.5 || (spurious > 0.5 && time < 0.1u)) ? 1m * (v(VDDL, VSS) - v(q1, VSS)) : (v(CLR, VSS) > 0.5 * v(VDDL, VSS) ? -1m * v(q1, VSS) : 0)
Bq2 VSS q2 I = (n2 * v(nhold, VSS) > 0.5 || p2 * v(phold, VSS) > 0.5) ? 1m * (v(VDDL, VSS) - v(q2, VSS)) : (v(CLR, VSS) > 0.5 * v(VDDL, VSS) ? -1m * v(q2, VSS) : 0)
Bq3 VSS q3 I = (n3 * v(nhold, VSS) > 0.5 || p3 * v(phold, VSS) > 0.5) ? 1m * (v(VDDL, VSS) - v(q3, VSS)) : (v(CLR, VSS) > 0.5 * v(VDDL, VSS) ? -1m * v(q3, VSS) : 0)
Bq4 VSS q4 I = (n4 * v(nhold, VSS) > 0.5 || p4 * v(phold, VSS) > 0.5) ? 1m * (v(VDDL, VSS) - v(q4, VSS)) : (v(CLR, VSS) > 0.5 * v(VDDL, VSS) ? -1m * v(q4, VSS) : 0)
Cq1 q1 VSS 100f
Cq2 q2 VSS 100f
Cq3 q3 VSS 100f
Cq4 q4 VSS 100f
Ecode1 CODE1 VSS q1 VSS 1
Ecode2 CODE2 VSS q2 VSS 1
Ecode3 CODE3 VSS q3 VSS 1
Ecode4 CODE4 VSS q4 VSS 1

* latch nodes that the bench starts from
Xch1 VSS standin_latch
Xch2 VSS standin_latch
Xch3 VSS standin_latch
Xch4 VSS standin_latch
.ends esd_tdc

.subckt standin_latch vss
Rqa qa vss 1meg
.ends standin_latch
