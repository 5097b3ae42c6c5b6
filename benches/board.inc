* Board network and four copies of the IP

* Supply, ground return, burst sources, clear driver and code loads of one copy
* Vburst_vdd is in series with VDD, Vburst_vss in series with the board ground.
* A positive Vburst_vss lifts the VSS pin (node 0) above the board.
.subckt tdc_board vdd vddl clear clr code1 code2 code3 code4 test
Vsupply supply board {vdd}
Vburst_vdd burst_vdd supply SIN(0 0 250meg 5n 5e7)
Rvdd burst_vdd vdd 5
Vburst_vss burst_vss board SIN(0 0 250meg 5n 5e7)
Rvss burst_vss 0 5

* Clear driver, self-test inputs held low and code loads on VDDL
Rclear clear clear_in 1k
Xclear clr clear_in vddl 0 sg13g2_buf_1
Xtie test vddl 0 sg13g2_tielo
Xload1 load1 code1 vddl 0 sg13g2_inv_1
Xload2 load2 code2 vddl 0 sg13g2_inv_1
Xload3 load3 code3 vddl 0 sg13g2_inv_1
Xload4 load4 code4 vddl 0 sg13g2_inv_1
.ends tdc_board

* Relax reltol for the CPU budget
* Against reltol=1e-4 at tt, this moved the pin amplitude by 0.03% and each trip point
* by one bisection step (0.9%) or less.
.options reltol=1e-3

* Logic supply and clear held low
Vvddl vddl 0 {vddl}
Vclear clear 0 0
.csparam logic_level={vddl}

* n-well to substrate diodes of each copy's VDD pin
* The kit's MOS carry no well diode, and the extraction is capacitance only, so a supply
* that falls below VSS in a burst would conduct into the substrate unseen. The wells on
* VDD are those of XMPS and XMPC, 23.6 by 7.2 um in each of the four channels. ddnwpsub,
* the kit's deep n-well to substrate junction, is the nearest model of a lightly doped
* n-well on the p substrate.
Vwell1 vdd1 well1 0
Xwell1 well1 0 ddnwpsub w=7.2u l=23.6u mf=4
Vwell2 vdd2 well2 0
Xwell2 well2 0 ddnwpsub w=7.2u l=23.6u mf=4
Vwell3 vdd3 well3 0
Xwell3 well3 0 ddnwpsub w=7.2u l=23.6u mf=4
Vwell4 vdd4 well4 0
Xwell4 well4 0 ddnwpsub w=7.2u l=23.6u mf=4
.save vwell1#branch vwell2#branch vwell3#branch vwell4#branch

* Copy k is judged on its channel k
* Each copy of the IP is placed at the top level, because signoff renames the inner probes
* of a flat macro extraction only there (xdut1.xch1.qa becomes xdut1.xch1_qa).
Xb1 vdd1 vddl clear clr1 code1 spare12 spare13 spare14 test1 tdc_board
Xdut1 vdd1 0 vddl clr1 code1 spare12 spare13 spare14 test1 test1 esd_tdc
Xb2 vdd2 vddl clear clr2 spare21 code2 spare23 spare24 test2 tdc_board
Xdut2 vdd2 0 vddl clr2 spare21 code2 spare23 spare24 test2 test2 esd_tdc
Xb3 vdd3 vddl clear clr3 spare31 spare32 code3 spare34 test3 tdc_board
Xdut3 vdd3 0 vddl clr3 spare31 spare32 code3 spare34 test3 test3 esd_tdc
Xb4 vdd4 vddl clear clr4 spare41 spare42 spare43 code4 test4 tdc_board
Xdut4 vdd4 0 vddl clr4 spare41 spare42 spare43 code4 test4 test4 esd_tdc
.save v(vdd1) v(vdd2) v(vdd3) v(vdd4) v(code1) v(code2) v(code3) v(code4)

* Guide the operating point of the shifter and the power-on hold
* Without these, Newton fails with four copies and gmin stepping takes 300 iterations a run.
.nodeset v(xdut1.rst)=0 v(xdut1.por)=0 v(xdut1.vddf)={vdd}
.nodeset v(xdut2.rst)=0 v(xdut2.por)=0 v(xdut2.vddf)={vdd}
.nodeset v(xdut3.rst)=0 v(xdut3.por)=0 v(xdut3.vddf)={vdd}
.nodeset v(xdut4.rst)=0 v(xdut4.por)=0 v(xdut4.vddf)={vdd}

* Guide the operating point of the self-test nodes
* The switch node tm of each channel floats between two off devices and settles near VSS
* through its n-well's leakage. Without these, each operating point of the trip bench took
* about three times the Newton iterations, and the bench twice the CPU time.
.nodeset v(xdut1.tn)={vddl} v(xdut1.tp)=0 v(xdut1.xch1.tm)=0 v(xdut1.xch2.tm)=0
.nodeset v(xdut1.xch3.tm)=0 v(xdut1.xch4.tm)=0
.nodeset v(xdut2.tn)={vddl} v(xdut2.tp)=0 v(xdut2.xch1.tm)=0 v(xdut2.xch2.tm)=0
.nodeset v(xdut2.xch3.tm)=0 v(xdut2.xch4.tm)=0
.nodeset v(xdut3.tn)={vddl} v(xdut3.tp)=0 v(xdut3.xch1.tm)=0 v(xdut3.xch2.tm)=0
.nodeset v(xdut3.xch3.tm)=0 v(xdut3.xch4.tm)=0
.nodeset v(xdut4.tn)={vddl} v(xdut4.tp)=0 v(xdut4.xch1.tm)=0 v(xdut4.xch2.tm)=0
.nodeset v(xdut4.xch3.tm)=0 v(xdut4.xch4.tm)=0

* Start every latch clear
.ic v(xdut1.xch1.qa)={vdd} v(xdut1.q1)=0 v(xdut1.xch2.qa)={vdd} v(xdut1.q2)=0
.ic v(xdut1.xch3.qa)={vdd} v(xdut1.q3)=0 v(xdut1.xch4.qa)={vdd} v(xdut1.q4)=0
.ic v(xdut2.xch1.qa)={vdd} v(xdut2.q1)=0 v(xdut2.xch2.qa)={vdd} v(xdut2.q2)=0
.ic v(xdut2.xch3.qa)={vdd} v(xdut2.q3)=0 v(xdut2.xch4.qa)={vdd} v(xdut2.q4)=0
.ic v(xdut3.xch1.qa)={vdd} v(xdut3.q1)=0 v(xdut3.xch2.qa)={vdd} v(xdut3.q2)=0
.ic v(xdut3.xch3.qa)={vdd} v(xdut3.q3)=0 v(xdut3.xch4.qa)={vdd} v(xdut3.q4)=0
.ic v(xdut4.xch1.qa)={vdd} v(xdut4.q1)=0 v(xdut4.xch2.qa)={vdd} v(xdut4.q2)=0
.ic v(xdut4.xch3.qa)={vdd} v(xdut4.q3)=0 v(xdut4.xch4.qa)={vdd} v(xdut4.q4)=0
