* Code output buffer

.subckt tdc_obuf vddl vss a y

* input stage
* The gate takes q at up to 3.6 V while the source sits at VDDL, which holds the PMOS off.
XMP_N n a vddl vddl sg13_hv_pmos w=0.6u l=0.4u     ; small input load on q
XMN_N n a vss vss sg13_hv_nmos w=0.3u l=0.45u      ; minimum, q swings well past VDDL

* output stage
XMP_Y y n vddl vddl sg13_hv_pmos w=1.2u l=0.4u     ; drives one standard-cell input and the wire
XMN_Y y n vss vss sg13_hv_nmos w=0.6u l=0.45u      ; balanced against XMP_Y

.ends tdc_obuf
