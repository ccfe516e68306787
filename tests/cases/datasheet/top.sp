* a hand-written analog top for tests/test_datasheet.py
*
* Ports
*   vdd vss     supply
*   d0..d2      a code
*
.subckt top vdd vss in d0 d1 d2
+ out b0 b1 w=1
R1 in out 1k
.ends top
