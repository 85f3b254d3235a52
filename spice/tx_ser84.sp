.subckt tx_ser84 d0 d1 d2 d3 d4 d5 d6 d7 ck312 ck0 ck90 ck180 ck270
+ q0 q1 q2 q3 qb0 qb1 qb2 qb3 vdd vss

* LOCAL CLOCK
xck312 ck312 ck312b vdd vss tx_clkinv

* CAPTURE ON CK312 RISING
* Every bit gets a full flip-flop. d0 to d3 are only read while ck312 is high,
* but a single latch would hand the mux the opposite polarity of d4 to d7.
xfirst0 d0 ck312b ck312 first0 vdd vss tx_latch
xfirst1 d1 ck312b ck312 first1 vdd vss tx_latch
xfirst2 d2 ck312b ck312 first2 vdd vss tx_latch
xfirst3 d3 ck312b ck312 first3 vdd vss tx_latch
xfirst4 d4 ck312b ck312 first4 vdd vss tx_latch
xfirst5 d5 ck312b ck312 first5 vdd vss tx_latch
xfirst6 d6 ck312b ck312 first6 vdd vss tx_latch
xfirst7 d7 ck312b ck312 first7 vdd vss tx_latch
xword0 first0 ck312 ck312b word0 vdd vss tx_latch
xword1 first1 ck312 ck312b word1 vdd vss tx_latch
xword2 first2 ck312 ck312b word2 vdd vss tx_latch
xword3 first3 ck312 ck312b word3 vdd vss tx_latch
xword4 first4 ck312 ck312b word4 vdd vss tx_latch
xword5 first5 ck312 ck312b word5 vdd vss tx_latch
xword6 first6 ck312 ck312b word6 vdd vss tx_latch
xword7 first7 ck312 ck312b word7 vdd vss tx_latch

* 8:4 SELECT, d0 to d3 while ck312 is high
xmux0 word0 word4 ck312 ck312b mux0 vdd vss tx_mux2
xmux1 word1 word5 ck312 ck312b mux1 vdd vss tx_mux2
xmux2 word2 word6 ck312 ck312b mux2 vdd vss tx_mux2
xmux3 word3 word7 ck312 ck312b mux3 vdd vss tx_mux2

* CAPTURE ON CK180 RISING
xhold0 mux0 ck0 ck180 hold0 vdd vss tx_latch
xhold1 mux1 ck0 ck180 hold1 vdd vss tx_latch
xhold2 mux2 ck0 ck180 hold2 vdd vss tx_latch
xhold3 mux3 ck0 ck180 hold3 vdd vss tx_latch
xlane0 hold0 ck180 ck0 lane0 vdd vss tx_latch
xlane1 hold1 ck180 ck0 lane1 vdd vss tx_latch
xlane2 hold2 ck180 ck0 lane2 vdd vss tx_latch
xlane3 hold3 ck180 ck0 lane3 vdd vss tx_latch

* LANE RETIMING
* Each retiming stage is a whole flip-flop. A master shared with the latch in
* front would be fed by the hold latch, which opens on a select edge, and would
* close on that same edge. The mux and every latch invert, so each lane reaches
* its retime flip-flop as not d and the outputs are crossed.
xretime0 lane0 ck0 ck180 qb0 q0 vdd vss tx_retime
xretime1 lane1 ck90 ck270 qb1 q1 vdd vss tx_retime

* Lanes 2 and 3 wait one ck0 edge, so lane 2 is not sampled on its own capture
* edge and both leave 4 UI after the capture, behind lanes 0 and 1.
xfront2 lane2 ck180 ck0 front2 vdd vss tx_latch
xdelay2 front2 ck0 ck180 delay2 vdd vss tx_latch
xretime2 delay2 ck180 ck0 qb2 q2 vdd vss tx_retime
xfront3 lane3 ck180 ck0 front3 vdd vss tx_latch
xdelay3 front3 ck0 ck180 delay3 vdd vss tx_latch
xretime3 delay3 ck270 ck90 qb3 q3 vdd vss tx_retime

* WIRE LOADS
XCck312b ck312b vss cparasitic C=10f  $ 100 um along the 16 latches and 4 muxes
.ends
