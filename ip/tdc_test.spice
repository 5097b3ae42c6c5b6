* Self-test driver

.subckt tdc_test vddf vddl vss testn testp tn tp

* NMOS-path bus on VDDL
* tn drives the VDDL switches of every channel's yn lift, which need a full VDDL swing
* and no shift to vddf, so their drive is the same on either supply.
XMP_TN tn testn vddl vddl sg13_hv_pmos w=1u l=0.4u   ; holds the four lift switches off while idle
XMN_TN tn testn vss vss sg13_hv_nmos w=1u l=0.45u    ; turns the four lift switches on within a few ns

* PMOS-path input inverter on VDDL
XMP_PI pi testp vddl vddl sg13_hv_pmos w=1u l=0.4u   ; drives XMN_PB within a few ns at VDDL
XMN_PI pi testp vss vss sg13_hv_nmos w=0.6u l=0.45u  ; about as strong as XMP_PI

* cross-coupled shifter to vddf, as in tdc_lshift
* With the input low the input inverter holds pa at vddf from the start of the ramp, so the
* switches of every channel stay off while VDD powers up. With VDDL still at 0 neither
* pull-down is on, so a weak pull-up holds pa high, and tp low, until VDDL rises.
XMN_PA pa testp vss vss sg13_hv_nmos w=4u l=0.45u   ; gate sees only VDDL
XMN_PB pb pi vss vss sg13_hv_nmos w=4u l=0.45u      ; gate sees only VDDL
XMP_PA pa pb vddf vddf sg13_hv_pmos w=0.3u l=4u     ; long load, loses to XMN_PA
XMP_PB pb pa vddf vddf sg13_hv_pmos w=0.3u l=4u     ; long load, loses to XMN_PB
XMP_PW pa vss vddf vddf sg13_hv_pmos w=0.3u l=40u   ; idle pull-up, about 1 uA, far weaker than XMN_PA

* bus driver on vddf
* The driver takes the node that the strong NMOS pulls down, because the other side of the
* shifter rises only through its long load and took most of a 40 ns pulse to cross the
* inverter threshold. tp is low while idle, so the tap switches are off.
XMP_TP tp pa vddf vddf sg13_hv_pmos w=2u l=0.4u     ; turns four tap switches on within a few ns
XMN_TP tp pa vss vss sg13_hv_nmos w=2u l=0.45u      ; holds tp at VSS against coupling from the four taps

.ends tdc_test
