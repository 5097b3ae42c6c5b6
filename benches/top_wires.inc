* Loads of the macro's top-level wires on the schematic top, for the benches that run one
* drawn leaf with the rest of the IP from its schematic (rail_powerup, lshift_arming,
* test_drive).
* Values: `make wire-loads` on the drawn macro, the flat extraction's total on each net less
* the leaves' own extraction of the pins tied to it, capacitance only (wire resistance is
* not extracted). Placed on the nets inside copy Xdut of esd_tdc. Include after the
* deck's board, which places Xdut and names the test input nets testn and testp.
Cw_vddf xdut.vddf 0 80f   ; filtered rail bus from tdc_rail to the four channels, the shifter and the test driver: 80.0 fF
Cw_rst xdut.rst 0 134f    ; reset bus, matched in length to every channel: 134.3 fF
Cw_por xdut.por 0 143f    ; power-on bus, matched in length to rst: 142.7 fF
Cw_tn xdut.tn 0 92f       ; self-test bus of the NMOS paths: 91.9 fF
Cw_tp xdut.tp 0 76f       ; self-test bus of the PMOS paths: 75.5 fF
Cw_clr clr 0 2.8f         ; clear input from its pin to tdc_lshift: 2.8 fF
Cw_testn testn 0 4.5f     ; TESTN from its pin to tdc_test: 4.5 fF
Cw_testp testp 0 4.5f     ; TESTP from its pin to tdc_test: 4.5 fF
Cw_q1 xdut.q1 0 3.1f      ; channel 1's latch output to its buffer: 3.1 fF
Cw_q2 xdut.q2 0 3.1f      ; channel 2: 3.1 fF
Cw_q3 xdut.q3 0 3.2f      ; channel 3: 3.2 fF
Cw_q4 xdut.q4 0 3.1f      ; channel 4: 3.1 fF
Cw_code1 code1 0 0.5f     ; buffer 1's output to its pin: 0.5 fF
Cw_code2 code2 0 0.5f     ; 0.5 fF
Cw_code3 code3 0 0.5f     ; 0.5 fF
Cw_code4 code4 0 0.5f     ; 0.5 fF
