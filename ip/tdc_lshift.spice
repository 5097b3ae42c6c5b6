* Clear level shifter and power-on hold

.subckt tdc_lshift vddf vddl vss clr rst por

* clear inverter on VDDL
XMP_CLRB clrb clr vddl vddl sg13_hv_pmos w=1u l=0.4u     ; drives XMN_AB within a few ns at VDDL
XMN_CLRB clrb clr vss vss sg13_hv_nmos w=0.6u l=0.45u    ; about as strong as XMP_CLRB

* cross-coupled shifter to vddf
* Pull-downs see only VDDL (1.08 V at ss_cold) on their gates, so they are sized to beat the long PMOS loads more than tenfold.
XMN_A a clr vss vss sg13_hv_nmos w=4u l=0.45u          ; gate sees only VDDL
XMN_AB ab clrb vss vss sg13_hv_nmos w=4u l=0.45u        ; gate sees only VDDL
XMP_A a ab vddf vddf sg13_hv_pmos w=0.3u l=4u           ; long load, loses to XMN_A
XMP_AB ab a vddf vddf sg13_hv_pmos w=0.3u l=4u          ; long load, loses to XMN_AB
* With VDDL still at 0 neither pull-down is on, so a weak pull-up holds a high, and rst low,
* until VDDL rises.
XMP_AW a vss vddf vddf sg13_hv_pmos w=0.3u l=40u        ; idle pull-up, about 1 uA at 3.6 V by hand calculation, far weaker than XMN_A

* glitch filter
* The always-on long PMOS limits the current into node d to about 1 uA, so d takes over 100 ns at every
* corner to reach the switching point and a clear shorter than 50 ns never reaches rst. It is kept apart
* from the small switch to avoid drawing its channel charge from vddf at every clr edge.
XMP_LIM m vss vddf vddf sg13_hv_pmos w=0.3u l=40u       ; about 1 uA limit into d
XMP_D d a m vddf sg13_hv_pmos w=0.3u l=0.4u             ; small switch, little channel charge
XMN_D d a vss vss sg13_hv_nmos w=1u l=0.45u             ; empties d within a few ns on release
XC_D d vss cap_cmim w=5u l=5u                           ; 38 fF, over 100 ns to the switching point

* rst driver
* The slow rise of d sees only the weak NMOS, so it draws little crossbar current from vddf.
* XMN_FB then snaps db low as soon as rst starts to rise, so rst switches in a few ns either way.
XMP_DB db d vddf vddf sg13_hv_pmos w=1u l=0.4u          ; holds db high, rst low, while d is low
XMN_DB db d vss vss sg13_hv_nmos w=0.3u l=10u           ; weak detector of the slow rise of d
XMN_FB db rst vss vss sg13_hv_nmos w=0.3u l=2u          ; positive feedback, snaps rst high
XMP_RST rst db vddf vddf sg13_hv_pmos w=1u l=0.4u       ; drives the four reset gates
XMN_RST rst db vss vss sg13_hv_nmos w=2u l=0.45u        ; strong release, so the channels arm at once

* power-on hold
* por is a latch on VDDL. The wide PMOS sets it once vddf falls below 0.2 to 0.6 V, and the weak NMOS
* clears it against the weak keeper once vddf passes about 1.05 V, with no static current in either state.
XMP_POR por vddf vddl vddl sg13_hv_pmos w=1u l=0.4u     ; wide, sets por while vddf is low
XMN_POR por vddf vss vss sg13_hv_nmos w=0.3u l=10u      ; weak, clears por only near 1 V of vddf
XMP_KH por pok vddl vddl sg13_hv_pmos w=0.3u l=10u      ; weak keeper, high side
XMN_KL por pok vss vss sg13_hv_nmos w=0.3u l=4u         ; weak keeper, low side
XMP_K pok por vddl vddl sg13_hv_pmos w=1u l=0.4u        ; keeper inverter, minimum size
XMN_K pok por vss vss sg13_hv_nmos w=0.5u l=0.45u       ; keeper inverter, minimum size

.ends tdc_lshift
