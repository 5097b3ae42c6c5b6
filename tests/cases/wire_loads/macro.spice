* Flat extraction of the small top for the tests of scripts/wire_loads.py: net a carries
* 10 fF (4 fF of them the two leaves' own), net b 5 fF (2 fF of them the leaf's own),
* with a 3 fF coupling between a and b that counts on both.
.subckt top a b vss
C0 a vss 3f
C1 a b 3f
C2 a vss
+ 4f
C3 b vss 2f
C4 x1_q vss 1f
.ends top
