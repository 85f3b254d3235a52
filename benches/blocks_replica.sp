* Stand-in for tx_replica until the cell is drawn: the legs of one T segment
* (tx_leg8 m=2, 16 units a pad), gates held by the bench's enable line. It has
* tx_replica's ports, and the blocks bench includes it only while the cell
* netlist holds no tx_replica.
.subckt tx_replica zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 cal_en zq rpu vdd vss
* pull-down against the precision resistor
Xdown cal_en zq zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss tx_leg8 m=2
* pull-up against a second pull-down at the found code
Xup vss rpu zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss tx_leg8 m=2
Xdown2 cal_en rpu zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 vdd vss tx_leg8 m=2
.ends tx_replica
