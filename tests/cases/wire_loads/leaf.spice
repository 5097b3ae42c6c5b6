* Extracted netlist of the leaf for the tests of scripts/wire_loads.py: 2 fF on pin p
* (1 fF to vss and 1 fF coupling to q), 1 fF on q beside that coupling.
.subckt leaf p q vss
C0 p vss 1f
C1 p q 1e-15
C2 q vss 0.001p
M0 q p vss vss sg13_lv_nmos w=1u l=0.13u
.ends leaf
