* Board network and four copies of the IP

* One copy with its own supply, ground return and burst sources
* Vburst_vdd is in series with VDD, Vburst_vss in series with the board ground.
* A positive Vburst_vss lifts the VSS pin (node 0) above the board.
.subckt tdc_board vdd vddl clear code1 code2 code3 code4
Vsupply supply board {vdd}
Vburst_vdd burst_vdd supply SIN(0 0 250meg 5n 5e7)
Rvdd burst_vdd vdd 5
Vburst_vss burst_vss board SIN(0 0 250meg 5n 5e7)
Rvss burst_vss 0 5

* Clear driver and code loads on VDDL
Rclear clear clear_in 1k
Xclear clr clear_in vddl 0 sg13g2_buf_1
Xload1 load1 code1 vddl 0 sg13g2_inv_1
Xload2 load2 code2 vddl 0 sg13g2_inv_1
Xload3 load3 code3 vddl 0 sg13g2_inv_1
Xload4 load4 code4 vddl 0 sg13g2_inv_1

Xdut vdd 0 vddl clr code1 code2 code3 code4 esd_tdc
.ends tdc_board

* Relax reltol for the CPU budget
* Against reltol=1e-4 at tt, this moved the pin amplitude by 0.03% and each trip point
* by one bisection step (0.9%) or less.
.options reltol=1e-3

* Logic supply and clear held low
Vvddl vddl 0 {vddl}
Vclear clear 0 0
.csparam logic_level={vddl}

* Copy k is judged on its channel k
Xb1 vdd1 vddl clear code1 spare12 spare13 spare14 tdc_board
Xb2 vdd2 vddl clear spare21 code2 spare23 spare24 tdc_board
Xb3 vdd3 vddl clear spare31 spare32 code3 spare34 tdc_board
Xb4 vdd4 vddl clear spare41 spare42 spare43 code4 tdc_board
.save v(vdd1) v(vdd2) v(vdd3) v(vdd4) v(code1) v(code2) v(code3) v(code4)

* Guide the operating point of the shifter and the power-on hold
* Without these, Newton fails with four copies and gmin stepping takes 300 iterations a run.
.nodeset v(xb1.xdut.rst)=0 v(xb1.xdut.por)=0 v(xb1.xdut.vddf)={vdd}
.nodeset v(xb2.xdut.rst)=0 v(xb2.xdut.por)=0 v(xb2.xdut.vddf)={vdd}
.nodeset v(xb3.xdut.rst)=0 v(xb3.xdut.por)=0 v(xb3.xdut.vddf)={vdd}
.nodeset v(xb4.xdut.rst)=0 v(xb4.xdut.por)=0 v(xb4.xdut.vddf)={vdd}

* Start every latch clear
.ic v(xb1.xdut.xch1.qa)={vdd} v(xb1.xdut.q1)=0 v(xb1.xdut.xch2.qa)={vdd} v(xb1.xdut.q2)=0
.ic v(xb1.xdut.xch3.qa)={vdd} v(xb1.xdut.q3)=0 v(xb1.xdut.xch4.qa)={vdd} v(xb1.xdut.q4)=0
.ic v(xb2.xdut.xch1.qa)={vdd} v(xb2.xdut.q1)=0 v(xb2.xdut.xch2.qa)={vdd} v(xb2.xdut.q2)=0
.ic v(xb2.xdut.xch3.qa)={vdd} v(xb2.xdut.q3)=0 v(xb2.xdut.xch4.qa)={vdd} v(xb2.xdut.q4)=0
.ic v(xb3.xdut.xch1.qa)={vdd} v(xb3.xdut.q1)=0 v(xb3.xdut.xch2.qa)={vdd} v(xb3.xdut.q2)=0
.ic v(xb3.xdut.xch3.qa)={vdd} v(xb3.xdut.q3)=0 v(xb3.xdut.xch4.qa)={vdd} v(xb3.xdut.q4)=0
.ic v(xb4.xdut.xch1.qa)={vdd} v(xb4.xdut.q1)=0 v(xb4.xdut.xch2.qa)={vdd} v(xb4.xdut.q2)=0
.ic v(xb4.xdut.xch3.qa)={vdd} v(xb4.xdut.q3)=0 v(xb4.xdut.xch4.qa)={vdd} v(xb4.xdut.q4)=0
