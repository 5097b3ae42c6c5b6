* ESD channel 1, 1.0 V trip

.subckt tdc_ch1 vdd vddf vss rst por q

* PMOS sensing path
XRP xp vdd vss rhigh w=0.5u l=154u          ; 500 kOhm lag, tau near 1 us with the 2 pF divider
XCPT vdd xp cap_cmim w=6.95u l=6.95u   ; 73 fF, with the 20 fF gate of XMPS gives s_p = 0.954
XCPB xp vss cap_cmim w=35.66u l=35.66u   ; 1.91 pF bottom of the divider
XMPS np xp vdd vdd sg13_hv_pmos w=16u l=0.5u   ; sensing device, 8 um2 for matching, V_on near 0.92 V
XMPB np vddf vss vss sg13_hv_nmos w=0.3u l=20u ; weak bleeder, gate on vddf so the burst does not couple into np
XMDP qa np vss vss sg13_hv_nmos w=2u l=0.45u   ; pull-down onto qa, outruns XMAP within one half-cycle

* NMOS sensing path
XRN yn vss vss rhigh w=0.5u l=154u          ; 500 kOhm lag to VSS
XCNT vdd yn cap_cmim w=34.35u l=34.35u   ; 1.77 pF top, s_n = 0.885, 6% above the PMOS path
XCNB yn vss cap_cmim w=12.38u l=12.38u   ; 230 fF bottom
XMNS nout yn vss vss sg13_hv_nmos w=16u l=0.6u  ; sensing device, 9.6 um2 for matching
XMNB nout vss vdd vdd sg13_hv_pmos w=0.3u l=20u ; weak bleeder holding nout at VDD
XCNU vdd nout cap_cmim w=3.65u l=3.65u      ; 20 fF, twice nout to VSS, so nout follows a 10 us ramp
XMIN gdn nout vss vss sg13_hv_nmos w=0.5u l=0.45u
XMIP gdn nout vdd vdd sg13_hv_pmos w=1u l=0.4u
XMDN qa gdn vss vss sg13_hv_nmos w=2u l=0.45u   ; second pull-down onto qa

* latch on vddf, clear with qa high
XMQN q qa vss vss sg13_hv_nmos w=1u l=0.45u
XMQP q qa vddf vddf sg13_hv_pmos w=0.3u l=2u    ; weak, so q rises last on power-up and XMR wins a clear
XMAN qa q vss vss sg13_hv_nmos w=0.5u l=0.45u
XMAP qa q vddf vddf sg13_hv_pmos w=1u l=0.4u    ; strong, so qa rises first on power-up

* reset and power-on clear
XMR q rst vss vss sg13_hv_nmos w=1u l=0.45u     ; clear, about 10 times XMQP
XMPO q por vss vss sg13_hv_nmos w=0.5u l=0.45u  ; holds q low while vddf is down, gate at VDDL level

* wiring
Cw_q q vss 15f       ; estimated wire load, q to its code buffer
Cw_rst rst vss 8f    ; estimated wire load, share of the rst line
Cw_por por vss 8f    ; estimated wire load, share of the por line

.ends tdc_ch1
