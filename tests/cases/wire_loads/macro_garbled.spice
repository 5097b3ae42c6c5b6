* Garbled copy of macro.spice for the tests of scripts/wire_loads.py: a value with no number.
.subckt top a b vss
C0 a vss 3f
C1 a b 3f
C2 a vss
+ 4f
C3 b vss 2q
C4 x1_q vss 1f
.ends top
