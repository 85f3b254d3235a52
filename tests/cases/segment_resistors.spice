* Stand-in for tx_seg_t: pads of ideal conductances that follow the trim codes.
* Window 0 of the 4:1 stage is open while ck0 and ck90 are high and ck180 and
* ck270 low; padp pulls up while q0 is high there and down otherwise, padn
* follows qb0. Pull-up current is (gu0 + gus code) x (1 + slope x), with x the
* pad's drop from vdd, and pull-down current the same with gd0, gds and x the
* pad voltage. The test sets the parameters.
.subckt tx_seg_t q0 q1 q2 q3 qb0 qb1 qb2 qb3 ck0 ck90 ck180 ck270
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpd0 zpd1 zpd2 zpd3 zpd4 padp padn vdd vss
bcu cu vss v = (v(zpu0) + 2*v(zpu1) + 4*v(zpu2) + 8*v(zpu3) + 16*v(zpu4)) / v(vdd)
bcd cd vss v = (v(zpd0) + 2*v(zpd1) + 4*v(zpd2) + 8*v(zpd3) + 16*v(zpd4)) / v(vdd)
bwin win vss v = u(v(ck0) - v(vdd)/2) * u(v(ck90) - v(vdd)/2) * u(v(vdd)/2 - v(ck180)) * u(v(vdd)/2 - v(ck270))
bhp hp vss v = v(win) * u(v(q0) - v(vdd)/2)
bhn hn vss v = v(win) * u(v(qb0) - v(vdd)/2)
bupp vdd padp i = v(hp) * (gu0 + gus*v(cu)) * (v(vdd) - v(padp)) * (1 + slope*(v(vdd) - v(padp)))
bdownp padp vss i = (1 - v(hp)) * (gd0 + gds*v(cd)) * v(padp) * (1 + slope*v(padp))
bupn vdd padn i = v(hn) * (gu0 + gus*v(cu)) * (v(vdd) - v(padn)) * (1 + slope*(v(vdd) - v(padn)))
bdownn padn vss i = (1 - v(hn)) * (gd0 + gds*v(cd)) * v(padn) * (1 + slope*v(padn))
.ends tx_seg_t
