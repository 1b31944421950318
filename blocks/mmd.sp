* mmd.sp - multi-modulus divider, N = 16 + p (16-31): four div23 cells, p3 the MSB. Not a leaf: decks
* .include it after the cells. Output dp/dn = modout of cell 1 (one pulse a division cycle, its edges
* timed by L3 of cell 1 in phase a), to the retime latch. rst holds every cell at a cycle's end with its p
* capture forced to p (div23.sp), and the retime latch at 0 (retime.sp): no div_rt edge while it holds, and the
* release is divider edge 0, cycle 1 counting the p at the release (docs/notes/26, 27).
* Cell currents fall with the cell's rate: k x 50 uA = 3.2, 1.8, 1.3, 1.1 mA, plus 0.2 mA a cell for its
* p-capture latch: 8.2 mA nominal; measured 9.5 mW at tt, p = 8 (scratch deck, one supply a block;
* budget 10).
.subckt mmd ckp ckn p3 p2 p1 p0 rst ib dp dn vdd vss
X1 ckp ckn p0 m2p m2n rst ib c2p c2n dp  dn  vdd vss div23 k=64
X2 c2p c2n p1 m3p m3n rst ib c3p c3n m2p m2n vdd vss div23 k=36
X3 c3p c3n p2 m4p m4n rst ib c4p c4n m3p m3n vdd vss div23 k=26
X4 c4p c4n p3 vdd vss rst ib o4p o4n m4p m4n vdd vss div23 k=22
* Wire loads between the cells (10 fF each, estimate for an undrawn chain).
Ccw_c2p c2p vss 10f
Ccw_c2n c2n vss 10f
Ccw_c3p c3p vss 10f
Ccw_c3n c3n vss 10f
Ccw_c4p c4p vss 10f
Ccw_c4n c4n vss 10f
Ccw_m2p m2p vss 10f
Ccw_m2n m2n vss 10f
Ccw_m3p m3p vss 10f
Ccw_m3n m3n vss 10f
Ccw_m4p m4p vss 10f
Ccw_m4n m4n vss 10f
.ends mmd
