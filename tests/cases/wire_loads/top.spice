* Small schematic top for the tests of scripts/wire_loads.py: two copies of a leaf on
* net a, one of them also on net b.
.subckt top a b vss
x1 a b vss leaf
x2 a vss vss leaf w=1
.ends top
