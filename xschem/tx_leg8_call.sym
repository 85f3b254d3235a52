v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist tx_leg8 m=@m"
template="name=A1 m=1 spiceprefix=X"}
V {}
S {}
E {}
B 5 -42.5 -2.5 -37.5 2.5 {name=up_base dir=inout}
T {up_base} -30 -5 0 0 0.1 0.1 {}
B 5 -42.5 17.5 -37.5 22.5 {name=up0 dir=inout}
T {up0} -30 15 0 0 0.1 0.1 {}
B 5 -42.5 37.5 -37.5 42.5 {name=up1 dir=inout}
T {up1} -30 35 0 0 0.1 0.1 {}
B 5 -42.5 57.5 -37.5 62.5 {name=up2 dir=inout}
T {up2} -30 55 0 0 0.1 0.1 {}
B 5 -42.5 77.5 -37.5 82.5 {name=up3 dir=inout}
T {up3} -30 75 0 0 0.1 0.1 {}
B 5 -42.5 97.5 -37.5 102.5 {name=up4 dir=inout}
T {up4} -30 95 0 0 0.1 0.1 {}
B 5 -42.5 117.5 -37.5 122.5 {name=down_base dir=inout}
T {down_base} -30 115 0 0 0.1 0.1 {}
B 5 -42.5 137.5 -37.5 142.5 {name=down0 dir=inout}
T {down0} -30 135 0 0 0.1 0.1 {}
B 5 -42.5 157.5 -37.5 162.5 {name=down1 dir=inout}
T {down1} -30 155 0 0 0.1 0.1 {}
B 5 -42.5 177.5 -37.5 182.5 {name=down2 dir=inout}
T {down2} -30 175 0 0 0.1 0.1 {}
B 5 -42.5 197.5 -37.5 202.5 {name=down3 dir=inout}
T {down3} -30 195 0 0 0.1 0.1 {}
B 5 -42.5 217.5 -37.5 222.5 {name=down4 dir=inout}
T {down4} -30 215 0 0 0.1 0.1 {}
B 5 -42.5 237.5 -37.5 242.5 {name=pad dir=inout}
T {pad} -30 235 0 0 0.1 0.1 {}
B 5 -42.5 257.5 -37.5 262.5 {name=vdd dir=inout}
T {vdd} -30 255 0 0 0.1 0.1 {}
B 5 -42.5 277.5 -37.5 282.5 {name=vss dir=inout}
T {vss} -30 275 0 0 0.1 0.1 {}
P 4 5 -40 -20 60 -20 60 300 -40 300 -40 -20 {}
T {tx_leg8} -30 -40 0 0 0.2 0.2 {}
