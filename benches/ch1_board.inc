* Board of channel 1 alone: four copies, one for each burst case

* One copy of channel 1 with its neighbours, supply, ground return and burst sources
* Vburst_vdd is in series with VDD, Vburst_vss in series with the board ground.
* A positive Vburst_vss lifts the VSS pin (node 0) above the board.
.subckt ch1_board vdd vddl clear code
Vsupply supply board {vdd}
Vburst_vdd burst_vdd supply SIN(0 0 250meg 5n 5e7)
Rvdd burst_vdd vdd 5
Vburst_vss burst_vss board SIN(0 0 250meg 5n 5e7)
Rvss burst_vss 0 5

Xrail vdd 0 vddf tdc_rail
Xlshift vddf vddl 0 clr rst por tdc_lshift
Xch1 vdd vddf 0 rst por q tdc_ch1
Xobuf vddl 0 q code tdc_obuf

* Top-level wires of channel 1, estimated as in the IP
Cw_q q 0 15f
Cw_rst rst 0 8f
Cw_por por 0 8f

* Clear driver and code load on VDDL
Rclear clear clear_in 1k
Xclear clr clear_in vddl 0 sg13g2_buf_1
Xload load code vddl 0 sg13g2_inv_1
.ends ch1_board

Vvddl vddl 0 {vddl}
Vclear clear 0 0
.csparam logic_level={vddl}

* One copy for each case: vdd_pos, vdd_neg, vss_pos, vss_neg
Xb1 vdd1 vddl clear code1 ch1_board
Xb2 vdd2 vddl clear code2 ch1_board
Xb3 vdd3 vddl clear code3 ch1_board
Xb4 vdd4 vddl clear code4 ch1_board
.save v(vdd1) v(vdd2) v(vdd3) v(vdd4) v(code1) v(code2) v(code3) v(code4)

.nodeset v(xb1.rst)=0 v(xb1.por)=0 v(xb1.vddf)={vdd}
.nodeset v(xb2.rst)=0 v(xb2.por)=0 v(xb2.vddf)={vdd}
.nodeset v(xb3.rst)=0 v(xb3.por)=0 v(xb3.vddf)={vdd}
.nodeset v(xb4.rst)=0 v(xb4.por)=0 v(xb4.vddf)={vdd}

* Start every latch clear
.ic v(xb1.xch1.qa)={vdd} v(xb1.q)=0 v(xb2.xch1.qa)={vdd} v(xb2.q)=0
.ic v(xb3.xch1.qa)={vdd} v(xb3.q)=0 v(xb4.xch1.qa)={vdd} v(xb4.q)=0
