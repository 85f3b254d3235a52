.subckt tx_mux41 q0 q1 q2 q3 ck0 ck90 ck180 ck270 out vdd vss

* PULSE GENERATORS
XP0 q0 ck0 ck90 p0 vdd vss tx_pgen
XP1 q1 ck90 ck180 p1 vdd vss tx_pgen
XP2 q2 ck180 ck270 p2 vdd vss tx_pgen
XP3 q3 ck270 ck0 p3 vdd vss tx_pgen

* MERGE
XM p0 p1 p2 p3 out vdd vss tx_merge4

* WIRE LOADS
* Pulse lines as drawn in tx_seg_t's 4:1 row (12.8 to 15.3 fF with the generator's
* own 1.5 fF).
XCP0 p0 vss cparasitic C=12f
XCP1 p1 vss cparasitic C=12f
XCP2 p2 vss cparasitic C=12f
XCP3 p3 vss cparasitic C=12f

* CLOCK PHASES
* Half of the clock wire extracted from tx_seg_t, whose two 4:1 stages share their
* phases: 116, 120, 118 and 103 fF on ck0, ck90, ck180 and ck270. The phases run side
* by side the whole row, so about half of each is coupling to the next phase, which
* is quiet at every edge of its neighbours.
XCK0 ck0 vss cparasitic C=33f
XCK90 ck90 vss cparasitic C=10f
XCK180 ck180 vss cparasitic C=9f
XCK270 ck270 vss cparasitic C=26f
XCK0K90 ck0 ck90 cparasitic C=25f
XCK90K180 ck90 ck180 cparasitic C=25f
XCK180K270 ck180 ck270 cparasitic C=25f

.ends
