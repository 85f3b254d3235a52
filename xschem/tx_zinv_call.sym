v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist tx_zinv m=@m"
template="name=A1 m=1 spiceprefix=X"}
V {}
S {}
E {}
B 5 -42.5 -2.5 -37.5 2.5 {name=zpd0 dir=inout}
T {zpd0} -30 -5 0 0 0.1 0.1 {}
B 5 -42.5 17.5 -37.5 22.5 {name=zpd1 dir=inout}
T {zpd1} -30 15 0 0 0.1 0.1 {}
B 5 -42.5 37.5 -37.5 42.5 {name=zpd2 dir=inout}
T {zpd2} -30 35 0 0 0.1 0.1 {}
B 5 -42.5 57.5 -37.5 62.5 {name=zpd3 dir=inout}
T {zpd3} -30 55 0 0 0.1 0.1 {}
B 5 -42.5 77.5 -37.5 82.5 {name=zpd4 dir=inout}
T {zpd4} -30 75 0 0 0.1 0.1 {}
B 5 -42.5 97.5 -37.5 102.5 {name=zpd0_n dir=inout}
T {zpd0_n} -30 95 0 0 0.1 0.1 {}
B 5 -42.5 117.5 -37.5 122.5 {name=zpd1_n dir=inout}
T {zpd1_n} -30 115 0 0 0.1 0.1 {}
B 5 -42.5 137.5 -37.5 142.5 {name=zpd2_n dir=inout}
T {zpd2_n} -30 135 0 0 0.1 0.1 {}
B 5 -42.5 157.5 -37.5 162.5 {name=zpd3_n dir=inout}
T {zpd3_n} -30 155 0 0 0.1 0.1 {}
B 5 -42.5 177.5 -37.5 182.5 {name=zpd4_n dir=inout}
T {zpd4_n} -30 175 0 0 0.1 0.1 {}
B 5 -42.5 197.5 -37.5 202.5 {name=vdd dir=inout}
T {vdd} -30 195 0 0 0.1 0.1 {}
B 5 -42.5 217.5 -37.5 222.5 {name=vss dir=inout}
T {vss} -30 215 0 0 0.1 0.1 {}
P 4 5 -40 -20 60 -20 60 240 -40 240 -40 -20 {}
T {tx_zinv} -30 -40 0 0 0.2 0.2 {}
