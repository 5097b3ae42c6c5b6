* Self-test driver

.subckt tdc_test vddl vss testn testp tn tp

* NMOS-path bus on VDDL
* tn drives the VDDL switches of every channel's yn lift, which need a full VDDL swing
* and no shift to vddf, so their drive is the same on either supply.
XMP_TN tn testn vddl vddl sg13_hv_pmos w=1u l=0.4u   ; holds the four lift switches off while idle
XMN_TN tn testn vss vss sg13_hv_nmos w=1u l=0.45u    ; turns the four lift switches on within a few ns

* PMOS-path bus on VDDL
* tp stays on VDDL, with no shifter to vddf, so it is low whenever VDDL is down or TESTP
* is low, whatever order the supplies come up in. A shifter's pair left undriven by VDDL
* sat near mid-rail while the bank's supply ramped, and its bus driver set every PMOS path.
XMP_PI pi testp vddl vddl sg13_hv_pmos w=1u l=0.4u   ; drives the bus driver within a few ns at VDDL
XMN_PI pi testp vss vss sg13_hv_nmos w=0.6u l=0.45u  ; about as strong as XMP_PI
XMP_TP tp pi vddl vddl sg13_hv_pmos w=2u l=0.4u      ; turns four tap switches on within a few ns
XMN_TP tp pi vss vss sg13_hv_nmos w=2u l=0.45u       ; holds tp at VSS against coupling from the four taps

.ends tdc_test
