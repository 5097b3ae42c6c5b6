* ESD channel 1, 1.0 V trip

.subckt tdc_ch1 vdd vddf vss rst por q vddl tn tp

* PMOS sensing path on VDD
XRP xp vdd vss rhigh w=0.5u l=16.51u b=8      ; 500 kOhm lag, tau near 1 us with the 2 pF divider, l and b of the bent PCell
XCPT xp vdd cap_cmim w=3.00u l=3.00u          ; 14 fF, s_p = 0.993 from the plate ratio, the PMOS path trips 5.6% above the NMOS path on both banks (model bench of the CI run on commit 26ac622, tt)
XCPB xp vss cap_cmim w=36.10u l=35.205u       ; 1.91 pF, the area of a 35.65 um square drawn 0.45 um wider than tall to keep M5.f to XCNT
XMPS pm xp vdd vdd sg13_hv_pmos w=16u l=0.5u   ; sensing device, 8 um2 for matching
XMPC np vss pm vdd sg13_hv_pmos w=16u l=0.5u   ; cascode, keeps XMPS under 5.3 V in a 2.275 V burst
* The pass device hands np to the pull-down gate bm at its full level, so XMDP turns on
* hard on a 1.8 V supply too, where an NMOS follower from vddf left bm a threshold below
* vddf. It blocks np below its threshold, which holds bm low while the bleeder is still
* off early in a ramp with VDDL down. bm then follows np to the burst's peak, so the
* bleeder is split in two to keep each half under 5.3 V.
XMBC bm vss np np sg13_hv_pmos w=1u l=1u         ; pass device in its own well on np, long for little leakage early in a ramp, 1 um wide so bm keeps up with np at the sensing drive
XMPB bm vddf bmh vss sg13_hv_nmos w=0.3u l=0.45u  ; bleeder, upper half, short so it passes XMPB3's current at 1 V of vddf and bmh follows bm's jump in a burst
XMPB2 bmh vddf vss vss sg13_hv_nmos w=0.3u l=10u  ; weak bleeder, lower half on vddf, holds np and bm at rest while VDDL is down
XMPB3 bmh vddl vss vss sg13_hv_nmos w=0.3u l=4u   ; lower half on VDDL, 0.9 to 2.2 uA over the corners whatever vddf, so the lag of xp in a 10 us ramp cannot fire the path while VDDL is up, and little load in a burst
XMPN np vddf bmh vss sg13_hv_nmos w=0.3u l=0.45u  ; bleeder of np into the middle node, short like XMPB, so np rests at VSS and the operating point converges
XCNP np vss cap_cmim w=2.5u l=2.5u            ; 10 fF, divides the ramp that XMPC's drain junction couples into np, so the pass device stays off while vddf is too low for the bleeders
XMDP qa bm vss vss sg13_hv_nmos w=2u l=0.45u     ; pull-down onto qa, outruns XMAP within one half-cycle

* NMOS sensing path on vddf
XRN yn vss vss rhigh w=0.5u l=16.51u b=8      ; 500 kOhm lag to VSS, l and b of the bent PCell
XCNT yn vdd cap_cmim w=34.68u l=34.68u         ; 1.81 pF, s_n = 0.901 from the plate ratio, sets the trip point, raised 3.9% over the first cut because the wiring of the drawn channel lowers the share (trip bench on the extraction, tt)
XCNB yn vss cap_cmim w=11.43u l=11.43u         ; 198 fF
XMNS nout yn vss vss sg13_hv_nmos w=16u l=0.6u   ; sensing device, 9.6 um2 for matching
XMNB nout vss vddf vddf sg13_hv_pmos w=0.3u l=2u  ; bleeder, 0.5 uA at 1 V of vddf (ff_hot), so from 1.1 V of vddf up the lift of yn in a 10 us ramp cannot hold nout low
XMNH vddf por nout vss sg13_hv_nmos w=0.3u l=1u  ; helper while por is high, holds nout up with vddf early in a ramp, where XMNB is still weak, and is off once por falls, so a self-test's long hold of nout low draws nothing through it
XCNU nout vddf cap_cmim w=3.65u l=3.65u        ; 20 fF, about twice nout to VSS, so nout follows vddf up
XMIP gdn nout vddf vddf sg13_hv_pmos w=1u l=0.4u    ; fast rise of the XMDN gate
XMIN gdn nout vss vss sg13_hv_nmos w=0.3u l=4u    ; weak, limits the crowbar from vddf while nout recovers
XMDN qa gdn vss vss sg13_hv_nmos w=2u l=0.45u    ; second pull-down onto qa

* latch on vddf, clear with qa high
XMQN q qa vss vss sg13_hv_nmos w=1u l=0.45u      ; holds q low against rst glitches
XMQP q qa vddf vddf sg13_hv_pmos w=0.4u l=1u     ; weaker than XMAP, so q rises last on power-up
XMAN qa q vss vss sg13_hv_nmos w=0.5u l=0.45u    ; holds qa low once set
XMAP qa q vddf vddf sg13_hv_pmos w=0.5u l=0.6u   ; qa rises first on power-up, short fight with the pull-downs

* reset and power-on clear
XMR q rst vss vss sg13_hv_nmos w=1u l=0.45u      ; clear, several times XMQP
XMPO q por vss vss sg13_hv_nmos w=0.5u l=0.45u   ; holds q low while vddf is down, gate at VDDL level

* self-test switches onto the tap nodes
* yn is lifted from VDDL, because vddf holds far too little charge for four 2 pF taps. The
* lift is a PMOS on VDDL whose gate tn is a VDDL level, low while testing, so its drive is
* VDDL on either supply. The PMOS in its own n-well on tm blocks the tap's swing below VSS
* in a burst, and the VDDL switch is off while tn is high, so neither conducts while idle.
XMTN tm tn vddl vddl sg13_hv_pmos w=4u l=0.4u      ; gate swing of a full VDDL, tm reaches VDDL within the 200 ns pulse
XMTC yn vss tm tm sg13_hv_pmos w=4u l=0.4u         ; lifts yn past 0.9 V within 200 ns at ss_cold (1.08 V on VDDL)
XMTP xp tp vss vss sg13_hv_nmos w=4u l=0.45u       ; gate at VDDL level, 4 um to pull the 2 pF tap down within the test pulse at ss_cold (1.08 V), a few fF on the tap

.ends tdc_ch1
