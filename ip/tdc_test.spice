* Self-test driver

.subckt tdc_test vddf vddl vss testn testp tn tp

* input inverters on VDDL
XMP_NI ni testn vddl vddl sg13_hv_pmos w=1u l=0.4u   ; drives XMN_NB within a few ns at VDDL
XMN_NI ni testn vss vss sg13_hv_nmos w=0.6u l=0.45u  ; about as strong as XMP_NI
XMP_PI pi testp vddl vddl sg13_hv_pmos w=1u l=0.4u   ; as XMP_NI
XMN_PI pi testp vss vss sg13_hv_nmos w=0.6u l=0.45u  ; as XMN_NI

* cross-coupled shifters to vddf, as in tdc_lshift
* With both inputs low the input inverters hold na and pa at vddf from the start of the
* ramp, so the switches of every channel stay off while VDD powers up.
XMN_NA na testn vss vss sg13_hv_nmos w=4u l=0.45u   ; gate sees only VDDL
XMN_NB nb ni vss vss sg13_hv_nmos w=4u l=0.45u      ; gate sees only VDDL
XMP_NA na nb vddf vddf sg13_hv_pmos w=0.3u l=4u     ; long load, loses to XMN_NA
XMP_NB nb na vddf vddf sg13_hv_pmos w=0.3u l=4u     ; long load, loses to XMN_NB
XMN_PA pa testp vss vss sg13_hv_nmos w=4u l=0.45u   ; as XMN_NA
XMN_PB pb pi vss vss sg13_hv_nmos w=4u l=0.45u      ; as XMN_NB
XMP_PA pa pb vddf vddf sg13_hv_pmos w=0.3u l=4u     ; as XMP_NA
XMP_PB pb pa vddf vddf sg13_hv_pmos w=0.3u l=4u     ; as XMP_NB

* bus drivers on vddf
* Both drivers take the node that the strong NMOS pulls down, because the other side of each
* shifter rises only through its long load and took most of a 40 ns pulse to cross the
* inverter threshold. tn and tp are low while idle, so the tap switches are off.
XMP_TN tn na vddf vddf sg13_hv_pmos w=2u l=0.4u     ; turns four tap switches on within a few ns
XMN_TN tn na vss vss sg13_hv_nmos w=2u l=0.45u      ; holds tn at VSS against coupling from the four taps
XMP_TP tp pa vddf vddf sg13_hv_pmos w=2u l=0.4u     ; as XMP_TN
XMN_TP tp pa vss vss sg13_hv_nmos w=2u l=0.45u      ; as XMN_TN

.ends tdc_test
